* One xhigh_po resistor of 20 um by 0.35 um from VIN to VSS, with the ports of the rectifier cell
.subckt rectifier VDD VSS VIN IBIAS IOUT
XR VIN VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=20 mult=1
.ends
