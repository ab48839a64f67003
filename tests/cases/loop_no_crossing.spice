* The two-pole loop of loop_two_pole.spice without its capacitors, so that its gain of 100 holds
* over the whole sweep
.subckt rectifier VDD VSS VIN IBIAS IOUT
Rin VIN x 25k
Vhold x VSS 0.3
Rbias VDD IBIAS 1meg
Bout IOUT VSS I = 50n
Vref REF VSS 0.5
XMAT G1 B REF VSS behavioural_nfet gm=10u rout=2meg
R1 G1 REF 2meg
G2 REF B G1 REF 10u
R2 B REF 1meg
.ends

* A transconductor in the place of a transistor: drain d, gate g, source s, bulk b
.subckt behavioural_nfet d g s b gm=1u rout=1g
Gd d s g s {gm}
Rd d s {rout}
.ends
