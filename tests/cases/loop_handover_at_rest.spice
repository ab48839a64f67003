* The two-pole loop of loop_two_pole.spice with the trip of the M2 stand-in on the positive side of
* rest, as a mismatch sample can put it: M2 is on at rest, and the hand-over begins near +2.8 nA.
.subckt rectifier VDD VSS VIN IBIAS IOUT
Rin VIN x 25k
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
* M2 stand-in with its trip at +3 nA: 0.1 nA x ln(1 + exp(u)) with u = (-i(Vhold) / 1 nA + 3) / 0.1,
* so that M2 carries 3 nA at rest
BM2G M2G VSS V = 1e-7*(max(-i(Vhold)*1e10+30, 0) + ln(1+exp(-abs(-i(Vhold)*1e10+30))))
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
