* Newton started from ngspice's own guess can wander into the kit's resistor model at 1e200 V
* and abort, or settle on a state with X outside the supplies. A guess near the rest point of
* every corner avoids both.
.nodeset v(xdut.x)=0.13 v(xdut.g1)=0.4 v(xdut.g2)=0.05 v(xdut.gp3)=1.0 v(xdut.xb)=0.15
.nodeset v(xdut.vba)=0.52 v(xdut.vbt)=0.67 v(xdut.vbpc)=0.5 v(ibias)=0.6
