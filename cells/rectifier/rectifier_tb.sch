v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {rectifier/rectifier.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 0 -80 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 80 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l3 lab=VIN}
C {devices/lab_pin.sym} -100 20 0 0 {name=l4 lab=IBIAS}
C {devices/lab_pin.sym} 100 0 0 1 {name=l5 lab=IOUT}
C {devices/vsource.sym} -500 -200 0 0 {name=Vdd value=1.2 savecurrent=false}
C {devices/lab_pin.sym} -500 -230 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} -500 -170 0 1 {name=l7 lab=0}
C {devices/vsource.sym} -400 -200 0 0 {name=Vss value=0 savecurrent=false}
C {devices/lab_pin.sym} -400 -230 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} -400 -170 0 1 {name=l9 lab=0}
C {devices/isource.sym} -300 -200 0 0 {name=Ibias value=\{ibias\}}
C {devices/lab_pin.sym} -300 -230 0 1 {name=l10 lab=IBIAS}
C {devices/lab_pin.sym} -300 -170 0 1 {name=l11 lab=0}
C {devices/vsource.sym} 300 -200 0 0 {name=Vout value=0.6 savecurrent=false}
C {devices/lab_pin.sym} 300 -230 0 1 {name=l12 lab=IOUT}
C {devices/lab_pin.sym} 300 -170 0 1 {name=l13 lab=0}
C {devices/vsource.sym} -500 100 0 0 {name=Vtone value="sin(0 10m 1k)" savecurrent=false}
C {devices/lab_pin.sym} -500 70 0 1 {name=l14 lab=SOURCE}
C {devices/lab_pin.sym} -500 130 0 1 {name=l15 lab=0}
C {devices/capa.sym} -400 100 0 0 {name=Cin value=10u m=1}
C {devices/lab_pin.sym} -400 70 0 1 {name=l16 lab=SOURCE}
C {devices/lab_pin.sym} -400 130 0 1 {name=l17 lab=VIN}
C {devices/code_shown.sym} -500 250 0 0 {name=MODELS only_toplevel=true
value=".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"}
C {devices/code_shown.sym} -500 350 0 0 {name=PARAMS only_toplevel=true
value="tcleval(.include [xschem get current_dirname]/rectifier.params.spice)"}
C {devices/code_shown.sym} 0 250 0 0 {name=CONTROL only_toplevel=true
value=".option gminsteps=0 noopiter rshunt=1e15 klu
.control
op
let iout = -1e9 * i(vout)
echo \\"iout_na = $&iout\\"
.endc"}
