* The two-pole loop of loop_two_pole.spice with twice the gain at the points of negative input,
* where its phase margin is least
.subckt rectifier VDD VSS VIN IBIAS IOUT
Rin VIN x 25k
Vhold x VSS 0.3
Rbias VDD IBIAS 1meg
Bout IOUT VSS I = 50n
Vref REF VSS 0.5
XMAT G1 B REF VSS behavioural_nfet gm=10u rout=2meg
R1 G1 REF 2meg
C1 G1 REF 1.5915n
B2 REF B I = v(G1, REF) * (i(Vhold) < -1n ? 20u : 10u)
R2 B REF 1meg
C2 B REF 15.915p
.ends

* A transconductor in the place of a transistor: drain d, gate g, source s, bulk b
.subckt behavioural_nfet d g s b gm=1u rout=1g
Gd d s g s {gm}
Rd d s {rout}
.ends
