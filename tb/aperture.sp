mikshape aperture delay of the first-stage sampling network

* The top plates open on the falling edge of TOP1_D, the reference that the conversions
* bench takes its ideal codes at. A DC sample calibrates the attenuation, and two ramps
* through zero, one rising and one falling, give the instant that was really sampled.

.include $ROOT/spice/mikshape_core.sp
.include $ROOT/tb/package.sp

X1 vdd vss vinp vinn vrefp vrefn vcm
+ trk1 top1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 c1p c1n
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 c2p c2n mikshape_core

* supplies and references on the board, through the package
VDD vdd_board 0 {vdd}
VREFP vrefp_board 0 1.4
VREFN vrefn_board 0 0.4
VCM vcm_board 0 0.9
XPKG vdd_board vdd_board vrefp_board vrefn_board vcm_board vdd vss vddd vssd vrefp vrefn vcm package

* input: 0 V, 0 V, +0.5 V, a rising and a falling ramp of 20 mV/ns through zero at the
* nominal edges, through 100 ohm a side
VIN din 0 pwl(0 0 400n 0 400.5n 0.5 500n 0.5 500.5n 0 625n 0 675n 1 690n 1 690.5n 0 825n 0 875n -1
+ 890n -1 890.5n 0)
VINCM incm 0 0.9
EINP vinp_src incm din 0 0.5
EINN vinn_src incm din 0 -0.5
RINP vinp_src vinp 100
RINN vinn_src vinn 100

* sequencing, one sample every 200 ns with 150 ps edges
* TOP1 falls at 50 ns, the ramps cross zero there, and TRK1 follows 5 ns later.
VTOP1 top1_src 0 pulse(0 {vdd} 0 150p 150p 49.85n 200n)
VTRK1 trk1_src 0 pulse(0 {vdd} 0 150p 150p 54.85n 200n)
RTOP1 top1_src top1 50
RTRK1 trk1_src trk1 50

.save v(vinp) v(vinn) v(x1.topp) v(x1.topn) v(x1.top1_d) v(vdd)
.control
set num_threads=1
tran 100p 1000n

let half = v(vdd)[0] / 2
let vind = v(vinp) - v(vinn)
let held = v(x1.topp) - v(x1.topn)
let ok = 1

* held top-plate differences, 25 ns after each edge
let h_zero = 99
let h_dc = 99
let h_up = 99
let h_dn = 99
let v_dc = 99
meas tran h_zero find held at=275n
meas tran h_dc find held at=475n
meas tran h_up find held at=675n
meas tran h_dn find held at=875n
meas tran v_dc find vind at=449n
let gain = -(h_dc - h_zero) / v_dc
if gain < 0.3 or gain > 1 or h_zero > 10
  let ok = 0
  echo "sampling gain out of range"
end

* input values that were sampled
let s_up = -(h_up - h_zero) / gain
let s_dn = -(h_dn - h_zero) / gain

* switch edges and the instants at which the pins carried the sampled values
let e_up = -1
let e_dn = -1
let t_up = -1
let t_dn = -1
meas tran e_up when v(x1.top1_d)=half fall=1 from=640n
meas tran e_dn when v(x1.top1_d)=half fall=1 from=840n
meas tran t_up when vind=s_up rise=1 from=630n to=670n
meas tran t_dn when vind=s_dn fall=1 from=830n to=870n
if e_up < 640n or e_dn < 840n or t_up < 630n or t_dn < 830n
  let ok = 0
  echo "an edge or a sampled value was not found"
end

* aperture delay: how much earlier than the gate's 50 % point the input was taken
let a_up = (e_up - t_up) * 1e9
let a_dn = (e_dn - t_dn) * 1e9
let aperture = (a_up + a_dn) / 2
echo "sampling gain $&gain, rising ramp $&a_up ns, falling ramp $&a_dn ns"
if abs(a_up - a_dn) > 0.1
  let ok = 0
  echo "rising and falling ramps disagree"
end
if ok > 0
  echo "aperture_ns = $&aperture"
end
.endc
.end
