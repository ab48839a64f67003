v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -320 0 0 {name=p3 lab=VIN}
C {devices/iopin.sym} -200 -280 0 0 {name=p4 lab=IBIAS}
C {devices/iopin.sym} -200 -240 0 0 {name=p5 lab=IOUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPB W="tcleval($::raigm(MPB,w))" L="tcleval($::raigm(MPB,l))" nf="tcleval($::raigm(MPB,nf))" mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=IBIAS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MPX W="tcleval($::raigm(MPX,w))" L="tcleval($::raigm(MPX,l))" nf="tcleval($::raigm(MPX,nf))" mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 220 30 0 1 {name=l6 lab=VBA}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=IBIAS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MPT W="tcleval($::raigm(MPT,w))" L="tcleval($::raigm(MPT,l))" nf="tcleval($::raigm(MPT,nf))" mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 420 30 0 1 {name=l10 lab=VBT}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=IBIAS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MPBC W="tcleval($::raigm(MPBC,w))" L="tcleval($::raigm(MPBC,l))" nf="tcleval($::raigm(MPBC,nf))" mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 620 30 0 1 {name=l14 lab=VBPC}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=VBPC}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MPIB W="tcleval($::raigm(MPIB,w))" L="tcleval($::raigm(MPIB,l))" nf="tcleval($::raigm(MPIB,nf))" mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 820 30 0 1 {name=l18 lab=NIB}
C {devices/lab_pin.sym} 780 0 0 0 {name=l19 lab=IBIAS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MPIBC W="tcleval($::raigm(MPIBC,w))" L="tcleval($::raigm(MPIBC,l))" nf="tcleval($::raigm(MPIBC,nf))" mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l21 lab=NIB}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l22 lab=X}
C {devices/lab_pin.sym} 980 0 0 0 {name=l23 lab=VBPC}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MPA W="tcleval($::raigm(MPA,w))" L="tcleval($::raigm(MPA,l))" nf="tcleval($::raigm(MPA,nf))" mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l26 lab=NPA}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l27 lab=IBIAS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MPAC W="tcleval($::raigm(MPAC,w))" L="tcleval($::raigm(MPAC,l))" nf="tcleval($::raigm(MPAC,nf))" mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l29 lab=NPA}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l30 lab=G1}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l31 lab=VBPC}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MPL2 W="tcleval($::raigm(MPL2,w))" L="tcleval($::raigm(MPL2,l))" nf="tcleval($::raigm(MPL2,nf))" mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l34 lab=NL2}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l35 lab=IBIAS}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MPL2C W="tcleval($::raigm(MPL2C,w))" L="tcleval($::raigm(MPL2C,l))" nf="tcleval($::raigm(MPL2C,nf))" mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l37 lab=NL2}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l38 lab=G2}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l39 lab=VBPC}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=M3 W="tcleval($::raigm(M3,w))" L="tcleval($::raigm(M3,l))" nf="tcleval($::raigm(M3,nf))" mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l42 lab=N3}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l43 lab=GP3}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 0 0 0 {name=MC3 W="tcleval($::raigm(MC3,w))" L="tcleval($::raigm(MC3,l))" nf="tcleval($::raigm(MC3,nf))" mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l45 lab=N3}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l46 lab=GP3}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l47 lab=VBPC}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=M4 W="tcleval($::raigm(M4,w))" L="tcleval($::raigm(M4,l))" nf="tcleval($::raigm(M4,nf))" mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l50 lab=N4}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l51 lab=GP3}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 0 0 0 {name=MC4 W="tcleval($::raigm(MC4,w))" L="tcleval($::raigm(MC4,l))" nf="tcleval($::raigm(MC4,nf))" mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l53 lab=N4}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l54 lab=X}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l55 lab=VBPC}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MBA W="tcleval($::raigm(MBA,w))" L="tcleval($::raigm(MBA,l))" nf="tcleval($::raigm(MBA,nf))" mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l57 lab=VBA}
C {devices/lab_pin.sym} 20 230 0 1 {name=l58 lab=XB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l59 lab=VBA}
C {devices/lab_pin.sym} 20 200 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=MBT W="tcleval($::raigm(MBT,w))" L="tcleval($::raigm(MBT,l))" nf="tcleval($::raigm(MBT,nf))" mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l61 lab=VBT}
C {devices/lab_pin.sym} 220 230 0 1 {name=l62 lab=XB}
C {devices/lab_pin.sym} 180 200 0 0 {name=l63 lab=VBT}
C {devices/lab_pin.sym} 220 200 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MNS W="tcleval($::raigm(MNS,w))" L="tcleval($::raigm(MNS,l))" nf="tcleval($::raigm(MNS,nf))" mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l65 lab=VBPC}
C {devices/lab_pin.sym} 420 230 0 1 {name=l66 lab=XB}
C {devices/lab_pin.sym} 380 200 0 0 {name=l67 lab=VBA}
C {devices/lab_pin.sym} 420 200 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=MA W="tcleval($::raigm(MA,w))" L="tcleval($::raigm(MA,l))" nf="tcleval($::raigm(MA,nf))" mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l69 lab=NA}
C {devices/lab_pin.sym} 620 230 0 1 {name=l70 lab=X}
C {devices/lab_pin.sym} 580 200 0 0 {name=l71 lab=VBA}
C {devices/lab_pin.sym} 620 200 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=MAT W="tcleval($::raigm(MAT,w))" L="tcleval($::raigm(MAT,l))" nf="tcleval($::raigm(MAT,nf))" mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l73 lab=G1}
C {devices/lab_pin.sym} 820 230 0 1 {name=l74 lab=NA}
C {devices/lab_pin.sym} 780 200 0 0 {name=l75 lab=VBT}
C {devices/lab_pin.sym} 820 200 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=M1 W="tcleval($::raigm(M1,w))" L="tcleval($::raigm(M1,l))" nf="tcleval($::raigm(M1,nf))" mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l77 lab=X}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 980 200 0 0 {name=l79 lab=G1}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=M6 W="tcleval($::raigm(M6,w))" L="tcleval($::raigm(M6,l))" nf="tcleval($::raigm(M6,nf))" mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l81 lab=N6}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l83 lab=G1}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=MC6 W="tcleval($::raigm(MC6,w))" L="tcleval($::raigm(MC6,l))" nf="tcleval($::raigm(MC6,nf))" mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l85 lab=IOUT}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l86 lab=N6}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l87 lab=VBT}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 200 0 0 {name=MN2 W="tcleval($::raigm(MN2,w))" L="tcleval($::raigm(MN2,l))" nf="tcleval($::raigm(MN2,nf))" mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l89 lab=N2}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l91 lab=G1}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 200 0 0 {name=MN2C W="tcleval($::raigm(MN2C,w))" L="tcleval($::raigm(MN2C,l))" nf="tcleval($::raigm(MN2C,nf))" mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l93 lab=G2}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l94 lab=N2}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l95 lab=VBN}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 200 0 0 {name=M2 W="tcleval($::raigm(M2,w))" L="tcleval($::raigm(M2,l))" nf="tcleval($::raigm(M2,nf))" mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l97 lab=N2B}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l98 lab=S2}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l99 lab=G2}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 200 0 0 {name=MC2 W="tcleval($::raigm(MC2,w))" L="tcleval($::raigm(MC2,l))" nf="tcleval($::raigm(MC2,nf))" mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l101 lab=GP3}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l102 lab=N2B}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l103 lab=VBT}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 200 0 0 {name=M5 W="tcleval($::raigm(M5,w))" L="tcleval($::raigm(M5,l))" nf="tcleval($::raigm(M5,nf))" mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l105 lab=N5}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l106 lab=S5}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l107 lab=G2}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 200 0 0 {name=MC5 W="tcleval($::raigm(MC5,w))" L="tcleval($::raigm(MC5,l))" nf="tcleval($::raigm(MC5,nf))" mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 170 0 1 {name=l109 lab=IOUT}
C {devices/lab_pin.sym} 2620 230 0 1 {name=l110 lab=N5}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l111 lab=VBT}
C {devices/lab_pin.sym} 2620 200 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 400 0 0 {name=RIN L="tcleval($::raigm(RIN,l))" model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 1 {name=l113 lab=VIN}
C {devices/lab_pin.sym} 0 430 0 1 {name=l114 lab=X}
C {devices/lab_pin.sym} -20 400 0 0 {name=l115 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 400 0 0 {name=RX L="tcleval($::raigm(RX,l))" model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 370 0 1 {name=l116 lab=XB}
C {devices/lab_pin.sym} 200 430 0 1 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 180 400 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 400 0 0 {name=RZ L="tcleval($::raigm(RZ,l))" model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 370 0 1 {name=l119 lab=S2}
C {devices/lab_pin.sym} 400 430 0 1 {name=l120 lab=NC}
C {devices/lab_pin.sym} 380 400 0 0 {name=l121 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=CC W="tcleval($::raigm(CC,w))" L="tcleval($::raigm(CC,l))" MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 370 0 1 {name=l122 lab=G1}
C {devices/lab_pin.sym} 600 430 0 1 {name=l123 lab=NC}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 400 0 0 {name=RS2 L="tcleval($::raigm(RS2,l))" model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 370 0 1 {name=l124 lab=S2}
C {devices/lab_pin.sym} 800 430 0 1 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 780 400 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 400 0 0 {name=RS5 L="tcleval($::raigm(RS5,l))" model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 370 0 1 {name=l127 lab=S5}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l128 lab=VSS}
C {devices/lab_pin.sym} 980 400 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=MPL2B W="tcleval($::raigm(MPL2B,w))" L="tcleval($::raigm(MPL2B,l))" nf="tcleval($::raigm(MPL2B,nf))" mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l130 lab=VDD}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l131 lab=NL2}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l132 lab=IBIAS}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l133 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 600 0 0 {name=MN2X W="tcleval($::raigm(MN2X,w))" L="tcleval($::raigm(MN2X,l))" nf="tcleval($::raigm(MN2X,nf))" mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l134 lab=N2}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l136 lab=G1}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l137 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 600 0 0 {name=M4D W="tcleval($::raigm(M4D,w))" L="tcleval($::raigm(M4D,l))" nf="tcleval($::raigm(M4D,nf))" mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l138 lab=VDD}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l139 lab=N4D}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l140 lab=VDD}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l141 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 600 0 0 {name=MC4D W="tcleval($::raigm(MC4D,w))" L="tcleval($::raigm(MC4D,l))" nf="tcleval($::raigm(MC4D,nf))" mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l142 lab=N4D}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l143 lab=G2}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l144 lab=VBPC}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l145 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 600 0 0 {name=MPN W="tcleval($::raigm(MPN,w))" L="tcleval($::raigm(MPN,l))" nf="tcleval($::raigm(MPN,nf))" mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l146 lab=VDD}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l147 lab=VBN}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l148 lab=IBIAS}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l149 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 600 0 0 {name=MBN W="tcleval($::raigm(MBN,w))" L="tcleval($::raigm(MBN,l))" nf="tcleval($::raigm(MBN,nf))" mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 570 0 1 {name=l150 lab=VBN}
C {devices/lab_pin.sym} 2220 630 0 1 {name=l151 lab=XN}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l152 lab=VBN}
C {devices/lab_pin.sym} 2220 600 0 1 {name=l153 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2600 600 0 0 {name=RXN L="tcleval($::raigm(RXN,l))" model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 570 0 1 {name=l156 lab=XN}
C {devices/lab_pin.sym} 2600 630 0 1 {name=l157 lab=VSS}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l158 lab=VSS}
