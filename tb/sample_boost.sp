Bootstrapped gate with eight unit switches

* supplies, array common mode
VDD vdd 0 {vdd}
VCM cm 0 0.9

* track 50 ns in every 200 ns
VTRK trk_src 0 pulse(0 {vdd} 20n 100p 100p 50n 200n)
RTRK trk_src trk 200

* input steps between 0.35 V and 1.45 V while in hold
VIN vin_src 0 pwl(0 0.35 140n 0.35 142n 1.45 340n 1.45 342n 0.35 540n 0.35 542n 1.45)
RIN vin_src vin 100

XDUT vdd 0 vin trk gate sample_boost

* eight unit switches into 20 fF units, top plates at VCM
XS1 b1 gate vin 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 b2 gate vin 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3 b3 gate vin 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4 b4 gate vin 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5 b5 gate vin 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6 b6 gate vin 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS7 b7 gate vin 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS8 b8 gate vin 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1 cm b1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC2 cm b2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC3 cm b3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC4 cm b4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC5 cm b5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC6 cm b6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC7 cm b7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC8 cm b8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* gate wire, about 10 fF
XCW gate 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

.control
set num_threads=1
set ngbehavior=hsa
save vdd trk vin gate b8 xdut.t xdut.b xdut.p xdut.x xdut.trkb xdut.trkd xdut.bdg xdut.pd xdut.ni xdut.gd
tran 20p 800n

* least Vgs of a unit switch, 5 ns after each track edge up to its end
let vgs = v(gate) - v(b8)
let vgs_in = v(gate) - v(vin)
let ok = 1
let vgs_min_v = 10
foreach start 25n 225n 425n 625n
  let stop = $start + 44.5n
  let low_b = -1
  let low_in = -1
  meas tran low_b min vgs from=$start to=$&stop > measures.txt
  meas tran low_in min vgs_in from=$start to=$&stop > measures.txt
  if low_b < 0
    let ok = 0
  end
  if low_in < 0
    let ok = 0
  end
  if low_b < vgs_min_v
    let vgs_min_v = low_b
  end
  if low_in < vgs_min_v
    let vgs_min_v = low_in
  end
end

* release: TRK 50 % fall to GATE within 0.4 V of VIN, worst edge
let half = v(vdd)[0] / 2
let release_ns = 0
foreach edge 69n 269n 469n 669n
  let trk_fall = -1
  let gate_off = -1
  meas tran trk_fall when v(trk)=$&half fall=1 td=$edge > measures.txt
  meas tran gate_off when vgs_in=0.4 fall=1 td=$edge > measures.txt
  if trk_fall < 0
    let ok = 0
  end
  if gate_off < trk_fall
    let ok = 0
  end
  let delay_ns = (gate_off - trk_fall) * 1e9
  if delay_ns > release_ns
    let release_ns = delay_ns
  end
end

* largest voltage across any terminal pair of the block's transistors
* The two lists name, pair by pair, every two nodes of sample_boost that some transistor
* spans (drain, gate, source and body). A device or node added to the block must add its
* pairs here.
let vdd = v(vdd)
let vss = 0 * v(vdd)
let vin = v(vin)
let trk = v(trk)
let gate = v(gate)
let trkb = v(xdut.trkb)
let trkd = v(xdut.trkd)
let bdg = v(xdut.bdg)
let t = v(xdut.t)
let b = v(xdut.b)
let p = v(xdut.p)
let x = v(xdut.x)
let pd = v(xdut.pd)
let ni = v(xdut.ni)
let gd = v(xdut.gd)
set upper = ( b b b b b b bdg bdg bdg bdg bdg gate gate gate gate gate gd gd gd gd ni ni ni p p p p pd pd pd t trk trk trk trkb trkb trkb trkd trkd vdd vss )
set lower = ( bdg gate p pd vin vss ni pd trkd vdd vss p t vdd vin x pd vdd vss x pd trkb vss pd t vdd vss trkb vdd vss vdd trkb vdd vss trkd vdd vss vdd vss x x )
let vmax = 0
let index = 1
set worst_upper = none
set worst_lower = none
foreach node $upper
  set other = $lower[$&index]
  let across = vecmax(abs($node - $other))
  if across > vmax
    let vmax = across
    set worst_upper = $node
    set worst_lower = $other
  end
  let index = index + 1
end

if ok > 0
  echo vgs_min_v = $&vgs_min_v
  echo vmax_device_v = $&vmax
  echo release_ns = $&release_ns
  echo worst pair across a device: $worst_upper $worst_lower
end
.endc

.end
