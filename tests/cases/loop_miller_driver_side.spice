* Two-stage Miller loop broken at G1, fed back from the second stage to the first stage's input B
* (inverting, gain 1). The first stage drives G1 through 100 Mohm, G1 carries 1 pF of gate, CC is
* 5 pF from G2 to G1, and the second stage has 5 uS into 40 Mohm and 10 pF. CC is drawn as a MOS capacitor with its channel on G1, so the break puts it on the driving
* side, and the loop G1_DRIVE, CC, G2, B stays closed there.
.subckt rectifier VDD VSS VIN IBIAS IOUT
Rin VIN x 25k
Vhold x VSS 0.3
Rbias VDD IBIAS 1meg
Bout IOUT VSS I = 50n
Vref REF VSS 0.5
XMA G1 B REF VSS behavioural_nfet gm=1u rout=100meg
C1 G1 REF 1p
XCC G1 G2 G1 VSS moscap_nfet c=5p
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

* A capacitor from channel to gate
.subckt moscap_nfet d g s b c=1p
C1 d g {c}
.ends

* M2 stand-in: 1 mA a volt of its bulk pin, whatever its gate does
.subckt m2_nfet d g s b
Gd d s b 0 1m
.ends
