mikshape stage-1 decision error: DAC settling, kickback and reference bounce

* The summing-node difference just ahead of each stage-1 comparator edge of a clocked conversion
* is set against its settled value from a later conversion that makes the same DAC moves with the
* comparator idle. Decision 1 follows sampling, decisions 2 and 3 follow a move of 4 and then
* 2 units. Conversions 1 to 4 run at +0.6 V with the units moved to VREFP, 5 to 8 at -0.6 V
* moved the other way. The controls arrive at the logic's interface bounds: the comparator
* clock 1.05 ns after its clock edge, the array and phases 2.45 ns after theirs.

.include $ROOT/spice/mikshape_core.sp
.include $ROOT/tb/package.sp

X1 vdd vss vinp vinn vrefp vrefn vcm
+ trk1 top1 0 up03 up03 up03 up03 up45 up45 0 dn03 dn03 dn03 dn03 dn45 dn45 0
+ clkc1 c1p c1n
+ 0 0 0 0 0 0 up2 0 0 0 0 0 0 dn2 0 0
+ 0 c2p c2n mikshape_core

* supplies and references on the board, through the package
VDD vdd_board 0 {vdd}
VREFP vrefp_board 0 1.4
VREFN vrefn_board 0 0.4
VCM vcm_board 0 0.9
XPKG vdd_board vdd_board vrefp_board vrefn_board vcm_board vdd vss vddd vssd vrefp vrefn vcm package

* input through 100 ohm a side: 0, +0.6 V from 195 ns, -0.6 V from 995 ns
VIN din 0 pwl(0 0 195n 0 196n 0.6 995n 0.6 996n -0.6)
VINCM incm 0 0.9
EINP vinp_src incm din 0 0.5
EINN vinn_src incm din 0 -0.5
RINP vinp_src vinp 100
RINN vinn_src vinn 100

* sampling, one conversion every 200 ns, with the phases 2.45 ns after their clock edges
VTOP1 top1 0 pulse(0 {vdd} 0 150p 150p 52.3n 200n)
VTRK1 trk1 0 pulse(0 {vdd} 0 150p 150p 57.3n 200n)

* comparator clocked in conversions 1 and 5 only
VCLKC1 clkc1 0 pwl(0 0 261.05n 0 261.2n {vdd} 266.05n {vdd} 266.2n 0 271.05n 0 271.2n {vdd}
+ 276.05n {vdd} 276.2n 0 281.05n 0 281.2n {vdd} 286.05n {vdd} 286.2n 0 1061.05n 0 1061.2n {vdd}
+ 1066.05n {vdd} 1066.2n 0 1071.05n 0 1071.2n {vdd} 1076.05n {vdd} 1076.2n 0 1081.05n 0
+ 1081.2n {vdd} 1086.05n {vdd} 1086.2n 0)

* DAC moves: 4 units after decision 1, 2 more after decision 2
VUP03 up03 0 pwl(0 0 267.45n 0 267.6n {vdd} 390n {vdd} 390.15n 0 467.45n 0 467.6n {vdd} 590n {vdd}
+ 590.15n 0 667.45n 0 667.6n {vdd} 790n {vdd} 790.15n 0)
VUP45 up45 0 pwl(0 0 277.45n 0 277.6n {vdd} 390n {vdd} 390.15n 0 677.45n 0 677.6n {vdd} 790n {vdd}
+ 790.15n 0)
VDN03 dn03 0 pwl(0 0 1067.45n 0 1067.6n {vdd} 1190n {vdd} 1190.15n 0 1267.45n 0 1267.6n {vdd}
+ 1390n {vdd} 1390.15n 0 1467.45n 0 1467.6n {vdd} 1590n {vdd} 1590.15n 0)
VDN45 dn45 0 pwl(0 0 1077.45n 0 1077.6n {vdd} 1190n {vdd} 1190.15n 0 1477.45n 0 1477.6n {vdd}
+ 1590n {vdd} 1590.15n 0)

* stage 2 draws on the references in the same cycles
VUP2 up2 0 pwl(0 0 267.45n 0 267.6n {vdd} 390n {vdd} 390.15n 0)
VDN2 dn2 0 pwl(0 0 1067.45n 0 1067.6n {vdd} 1190n {vdd} 1190.15n 0)

.save v(x1.topp) v(x1.topn) v(clkc1) v(vdd) v(vinp) v(vinn) v(vrefp) v(vrefn)
.control
set num_threads=1
tran 0.1n 1800n

let half = v(vdd)[0] / 2
let vtop = v(x1.topp) - v(x1.topn)
let vref = v(vrefp) - v(vrefn)
let ok = 1

* decision edges of the clocked conversions
let e1 = -1
let e2 = -1
let e3 = -1
let e5 = -1
let e6 = -1
let e7 = -1
meas tran e1 when v(clkc1)=half rise=1
meas tran e2 when v(clkc1)=half rise=2
meas tran e3 when v(clkc1)=half rise=3
meas tran e5 when v(clkc1)=half rise=4
meas tran e6 when v(clkc1)=half rise=5
meas tran e7 when v(clkc1)=half rise=6
if e1 < 250n or e3 > 300n or e5 < 1050n or e7 > 1100n
  let ok = 0
  echo "comparator edges not found"
end

* summing node just ahead of each edge, and settled from the idle conversions
* The comparator's input capacitance changes as its clock rises, which moves the nodes by a
* small fraction of their difference. That kick cannot change the sign that the comparator
* sees, so each node is read 100 ps before the 50 % point, where the 150 ps edge has not
* begun, and the kick is printed apart. What it leaves on the nodes after the comparator
* resets is in the readings of the following edges.
let p1 = e1 - 100p
let p2 = e2 - 100p
let p3 = e3 - 100p
let p5 = e5 - 100p
let p6 = e6 - 100p
let p7 = e7 - 100p
let a1 = 99
let a2 = 99
let a3 = 99
let b1 = 99
let b2 = 99
let b3 = 99
meas tran a1 find vtop at=p1
meas tran a2 find vtop at=p2
meas tran a3 find vtop at=p3
meas tran b1 find vtop at=p5
meas tran b2 find vtop at=p6
meas tran b3 find vtop at=p7
let k1 = 99
let k5 = 99
meas tran k1 find vtop at=e1
meas tran k5 find vtop at=e5
let s_a1 = 99
let s_a2 = 99
let s_a3 = 99
let s_b1 = 99
let s_b2 = 99
let s_b3 = 99
meas tran s_a2 find vtop at=585n
meas tran s_a3 find vtop at=785n
meas tran s_a1 find vtop at=985n
meas tran s_b2 find vtop at=1385n
meas tran s_b3 find vtop at=1585n
meas tran s_b1 find vtop at=1785n

* attenuation from the settled sample and the input at its pins
let vin_a = 99
let vin_b = 99
meas tran vin_a find v(vinp) at=940n
meas tran vin_b find v(vinp) at=1740n
let vin_an = 99
let vin_bn = 99
meas tran vin_an find v(vinn) at=940n
meas tran vin_bn find v(vinn) at=1740n
let gain = (s_b1 - s_a1) / ((vin_a - vin_an) - (vin_b - vin_bn))
if gain < 0.3 or gain > 1
  let ok = 0
  echo "attenuation out of range"
end

* errors referred to the converter input
let err = vector(6)
let err[0] = (a1 - s_a1) / gain
let err[1] = (a2 - s_a2) / gain
let err[2] = (a3 - s_a3) / gain
let err[3] = (b1 - s_b1) / gain
let err[4] = (b2 - s_b2) / gain
let err[5] = (b3 - s_b3) / gain
let worst = vecmax(abs(err)) * 1000
let ea1 = err[0] * 1000
let ea2 = err[1] * 1000
let ea3 = err[2] * 1000
let eb1 = err[3] * 1000
let eb2 = err[4] * 1000
let eb3 = err[5] * 1000
echo "attenuation $&gain"
let kick_a = 100 * (k1 - a1) / a1
let kick_b = 100 * (k5 - b1) / b1
echo "comparator kick at the first edge, in percent of the summing-node difference: $&kick_a $&kick_b"
echo "input-referred error at decisions 1 to 3, +0.6 V: $&ea1 $&ea2 $&ea3 mV"
echo "input-referred error at decisions 1 to 3, -0.6 V: $&eb1 $&eb2 $&eb3 mV"

* reference span at the edges of the clocked conversions against the idle ones
let r = vector(6)
let r_idle = 0
meas tran r_idle find vref at=985n
let k = 0
foreach edge $&e1 $&e2 $&e3 $&e5 $&e6 $&e7
  let r_k = 0
  meas tran r_k find vref at=$edge
  let r[k] = r_k - r_idle
  let k = k + 1
end
let bounce = vecmax(abs(r)) * 1000
echo "reference span at the edges, less its idle value: largest $&bounce mV"

if ok > 0
  echo "decision_error_mv = $&worst"
  echo "reference_bounce_mv = $&bounce"
  echo "attenuation = $&gain"
end
.endc
.end
