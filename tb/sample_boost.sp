Bootstrapped gate with eight unit switches

* supplies, array common mode
VDD vdd 0 {vdd}
VCM cm 0 0.9

* track 50 ns in every 200 ns
VTRK trk_src 0 pulse(0 {vdd} 20n 100p 100p 50n 200n)
RTRK trk_src trk 200

* input steps between 0.4 V and 1.4 V while in hold
VIN vin_src 0 pwl(0 0.4 140n 0.4 142n 1.4 340n 1.4 342n 0.4 540n 0.4 542n 1.4)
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
save vdd trk vin gate b8 xdut.t xdut.b xdut.p xdut.x xdut.trkb xdut.trkd xdut.bdg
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

* largest voltage across any terminal pair of the block's transistors
* Every pair of nodes that some transistor of sample_boost spans, drain, gate, source and body.
define span(a, b) vecmax(abs(a - b))
define larger(a, b) (a + b + abs(a - b)) / 2
let vss = 0 * v(vdd)
let vt = v(xdut.t)
let vb = v(xdut.b)
let vp = v(xdut.p)
let vx = v(xdut.x)
let vk = v(xdut.trkb)
let vkd = v(xdut.trkd)
let vbdg = v(xdut.bdg)
let vg = v(gate)
let vi = v(vin)
let vc = v(trk)
let vd = v(vdd)
let vmax = 0
let vmax = larger(vmax, span(vb, vbdg))
let vmax = larger(vmax, span(vb, vg))
let vmax = larger(vmax, span(vb, vp))
let vmax = larger(vmax, span(vb, vc))
let vmax = larger(vmax, span(vb, vi))
let vmax = larger(vmax, span(vb, vss))
let vmax = larger(vmax, span(vbdg, vkd))
let vmax = larger(vmax, span(vbdg, vd))
let vmax = larger(vmax, span(vbdg, vss))
let vmax = larger(vmax, span(vg, vp))
let vmax = larger(vmax, span(vg, vt))
let vmax = larger(vmax, span(vg, vd))
let vmax = larger(vmax, span(vg, vi))
let vmax = larger(vmax, span(vg, vx))
let vmax = larger(vmax, span(vp, vt))
let vmax = larger(vmax, span(vp, vc))
let vmax = larger(vmax, span(vp, vd))
let vmax = larger(vmax, span(vp, vss))
let vmax = larger(vmax, span(vt, vd))
let vmax = larger(vmax, span(vc, vk))
let vmax = larger(vmax, span(vc, vd))
let vmax = larger(vmax, span(vc, vss))
let vmax = larger(vmax, span(vk, vkd))
let vmax = larger(vmax, span(vk, vd))
let vmax = larger(vmax, span(vk, vss))
let vmax = larger(vmax, span(vk, vx))
let vmax = larger(vmax, span(vkd, vd))
let vmax = larger(vmax, span(vkd, vss))
let vmax = larger(vmax, span(vd, vx))
let vmax = larger(vmax, span(vss, vx))

if ok > 0
  echo vgs_min_v = $&vgs_min_v
  echo vmax_device_v = $&vmax
end
.endc

.end
