rectifier headroom of every branch
.include ../../cells/rectifier/rectifier.params.spice
.param iout_v=0 iout_top=0
.param amp=0.1 rest=0.14 rdrive=1t

* The operating point skips direct Newton iteration and goes straight to source stepping, as in
* the quiescent bench.
.option gminsteps=0 noopiter rshunt=1e15 klu

* SUPPLIES AND BIAS
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias IBIAS 0 {ibias}
Vout IOUT 0 {iout_v > 0 ? iout_v : (iout_top > 0 ? vdd - iout_top : vdd/2)}

* INPUT
* VIN is driven from the rest level of X to the peaks of the tone, positive first, through a
* ramp of 200 us, which the loop follows. An operating point solved at the peak can land outside
* the supplies on this cell.
Vdrive DRIVE 0 PWL(0 {rest} 100u {rest} 300u {rest + amp} 400u {rest + amp} 600u {rest} 700u {rest}
+ 900u {rest - amp} 1000u {rest - amp})
Rdrive DRIVE VIN {rdrive}

Xdut VDD VSS VIN IBIAS IOUT rectifier
.include nodeset.spice

.control
let gmin = 0

* REST
op
let level = v(xdut.x)
let idle = -i(vout)
if level le 0 or level ge v(vdd) or idle lt 1n or idle gt 1u
  echo "Retried: X rested at $&level V and the output at $&idle A"
  let const.gmin = 1
  option gminsteps=1
  op
  let level = v(xdut.x)
  let idle = -i(vout)
  if level le 0 or level ge v(vdd) or idle lt 1n or idle gt 1u
    echo "Error: X rests at $&level V and the output at $&idle A"
  end
end

* Headroom is |VDS| - |VDSAT| of each device that must stay saturated, and its current tells
* an idle device from a working one. Diodes are left out.
foreach device m1 m6 mc6 ma mat mn2 mn2c m2 mc2 m5 mc5 mns
  let margin = 1000 * (@m.xdut.x{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.x{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let current = 1e9 * @m.xdut.x{$device}.msky130_fd_pr__nfet_01v8_lvt[id]
  echo "headroom_rest_{$device}_mv = $&margin"
  echo "current_rest_{$device}_na = $&current"
end
foreach device mpx mpt mpib mpibc mpa mpac mpl2 mpl2b mpl2c m3 mc3 m4 mc4 mpn
  let margin = 1000 * (abs(@m.xdut.x{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.x{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let current = 1e9 * abs(@m.xdut.x{$device}.msky130_fd_pr__pfet_01v8_lvt[id])
  echo "headroom_rest_{$device}_mv = $&margin"
  echo "current_rest_{$device}_na = $&current"
end

* PEAKS OF THE TONE
alterparam rest = $&level
alterparam rdrive = 1
reset
if const.gmin eq 1
  option gminsteps=1
end
foreach device m1 m6 mc6 ma mat mn2 mn2c m2 mc2 m5 mc5 mns
  save @m.xdut.x{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.x{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.x{$device}.msky130_fd_pr__nfet_01v8_lvt[id]
end
foreach device mpx mpt mpib mpibc mpa mpac mpl2 mpl2b mpl2c m3 mc3 m4 mc4 mpn
  save @m.xdut.x{$device}.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.x{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.x{$device}.msky130_fd_pr__pfet_01v8_lvt[id]
end
save v(xdut.x) i(vout)
tran 1u 1000u 0 1u
let iout = -i(vout)
meas tran xpositive find v(xdut.x) at=400u
meas tran xnegative find v(xdut.x) at=1000u
echo "x_positive_v = $&xpositive"
echo "x_negative_v = $&xnegative"
foreach when 400u 1000u
  if $when lt 500u
    set point = positive
  else
    set point = negative
  end
  foreach device m1 m6 mc6 ma mat mn2 mn2c m2 mc2 m5 mc5 mns
    meas tran vds find @m.xdut.x{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] at=$when
    meas tran vdsat find @m.xdut.x{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=$when
    meas tran id find @m.xdut.x{$device}.msky130_fd_pr__nfet_01v8_lvt[id] at=$when
    let margin = 1000 * (vds - vdsat)
    let current = 1e9 * id
    echo "headroom_{$point}_{$device}_mv = $&margin"
    echo "current_{$point}_{$device}_na = $&current"
  end
  foreach device mpx mpt mpib mpibc mpa mpac mpl2 mpl2b mpl2c m3 mc3 m4 mc4 mpn
    meas tran vds find @m.xdut.x{$device}.msky130_fd_pr__pfet_01v8_lvt[vds] at=$when
    meas tran vdsat find @m.xdut.x{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=$when
    meas tran id find @m.xdut.x{$device}.msky130_fd_pr__pfet_01v8_lvt[id] at=$when
    let margin = 1000 * (abs(vds) - abs(vdsat))
    let current = 1e9 * abs(id)
    echo "headroom_{$point}_{$device}_mv = $&margin"
    echo "current_{$point}_{$device}_na = $&current"
  end
end
.endc
.end
