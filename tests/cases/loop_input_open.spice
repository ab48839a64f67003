* The two-pole loop of loop_two_pole.spice with its input resistor at 1 Tohm: the cell takes no
* input current, so the sweep's 20 nA into VIN drives VIN far outside the supplies. The bench must
* fail with a line that names the sweep.
.subckt rectifier VDD VSS VIN IBIAS IOUT
Rin VIN x 1t
Vhold x VSS 0.3
Rbias VDD IBIAS 1meg
Bout IOUT VSS I = 50n
Vref REF VSS 0.5
XMAT G1 B REF VSS behavioural_nfet gm=10u rout=2meg
R1 G1 REF 2meg
C1 G1 REF 1.5915n
G2 REF B G1 REF 10u
R2 B REF 1meg
C2 B REF 15.915p
* M2 stand-in: its current carries the input below a trip of -0.45 nA (u = 0), as M2 does in the
* negative half, rounded over 0.1 nA: 0.1 nA x ln(1 + exp(u)) with u = (-i(Vhold) / 1 nA - 0.45) / 0.1
BM2G M2G VSS V = 1e-7*(max(-i(Vhold)*1e10-4.5, 0) + ln(1+exp(-abs(-i(Vhold)*1e10-4.5))))
XM2 VDD G2 S2 M2G m2_nfet
VS2 S2 VSS 0
.ends

* A transconductor in the place of a transistor: drain d, gate g, source s, bulk b
.subckt behavioural_nfet d g s b gm=1u rout=1g
Gd d s g s {gm}
Rd d s {rout}
.ends

* M2 stand-in: 1 mA a volt of its bulk pin, whatever its gate does
.subckt m2_nfet d g s b
Gd d s b 0 1m
.ends
