* Newton started from ngspice's own guess can wander into the kit's resistor model at 1e200 V
* and abort, or settle on a state with X outside the supplies. A guess near the rest point of
* every corner avoids both. Every inner net carries a label in the layout, so the same names
* serve the schematic and the extracted netlist.
.nodeset v(xdut.x)=0.13 v(xdut.xb)=0.155 v(xdut.g1)=0.38 v(xdut.g2)=0.13 v(xdut.nc)=0
.nodeset v(xdut.gp3)=1.0 v(xdut.n3)=1.0 v(xdut.n4)=0.68 v(xdut.n4d)=0.67 v(xdut.n2)=0.1
.nodeset v(xdut.n2b)=0.5 v(xdut.n5)=0.5 v(xdut.n6)=0.3 v(xdut.na)=0.25 v(xdut.nib)=0.93
.nodeset v(xdut.nl2)=0.94 v(xdut.npa)=0.95 v(xdut.s2)=0 v(xdut.s5)=0 v(xdut.vba)=0.53
.nodeset v(xdut.vbt)=0.67 v(xdut.vbpc)=0.55 v(ibias)=0.65 v(xdut.vbn)=0.53 v(xdut.xn)=0.155
