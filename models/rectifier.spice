* Behavioural rectifier, compiled from models/rectifier.va (make models)
.subckt rectifier VDD VSS VIN IBIAS IOUT
Nmodel VDD VSS VIN IBIAS IOUT x rectifier_model
.ends

.model rectifier_model rectifier_model
