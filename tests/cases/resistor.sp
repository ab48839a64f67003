one resistor at 1 uA
Vdd VDD 0 {vdd}
Vss VSS 0 0
Iin 0 VIN 1u
Xdut VDD VSS VIN IBIAS IOUT rectifier

.control
op
let drop = 1e3 * v(vin)
echo "drop_mv = $&drop"
.endc
.end
