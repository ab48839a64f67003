* The Miller loop of tests/cases/loop_miller.spice with RZ drawn: CC joins G1 to NC and RZ joins NC to
* G2. The bench's Miller view opens the main loop at AC and breaks the end of RZ on NC, so it reads
* the loop G1, MN2, G2, RZ, CC alone: 5 uS into 40 Mohm and 10 pF at G2, CC of 5 pF and 1 pF at G1,
* RZ of 1 Mohm. The main loop through B closes at DC and holds the operating point.
.subckt rectifier VDD VSS VIN IBIAS IOUT
Rin VIN x 25k
Vhold x VSS 0.3
Rbias VDD IBIAS 1meg
Bout IOUT VSS I = 50n
Vref REF VSS 0.5
XMA G1 B REF VSS behavioural_nfet gm=1u rout=100meg
C1 G1 REF 1p
CC G1 NC 5p
RZ NC G2 1meg
XMN2 G2 G1 REF VSS behavioural_nfet gm=5u rout=40meg
C2 G2 REF 10p
Gfb B REF G2 REF 1u
Rb B REF 1meg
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
