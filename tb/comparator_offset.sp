Comparator offset, hysteresis and decision time

* supplies and common mode
VDD vdd 0 {vdd}
VCM cm 0 0.9

* clock, 100 MHz, rising at 5 ns + k * 10 ns
* VCLKG stays at zero until the gated ramp, which stops VCLK and gives VCLKG the sequencer's
* pattern.
VCLK clk_src clk_gate pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
VCLKG clk_gate 0 pwl(0 0 1 0)
RCLK clk_src clk 100

* differential input: trim source plus ramp
* 0-10 ns primes the latch low, 10-20 ns holds zero for the timing run,
* then a ramp from -30 mV up to +30 mV and back down, 0.4 mV a clock
VTRP trp cm dc 0
VTRN trn cm dc 0
VRP inp_src trp pwl(0 -0.025 10n -0.025 11n 0 20n 0 21n -0.015 30n -0.015 1530n 0.015 3030n -0.015)
VRN inn_src trn pwl(0 0.025 10n 0.025 11n 0 20n 0 21n 0.015 30n 0.015 1530n -0.015 3030n 0.015)

* driver impedance and summing-node load (8 units, Cf and parasitics, about 230 fF)
RSP inp_src inp 2k
RSN inn_src inn 2k
XCP inp 0 sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6
XCN inn 0 sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6

XDUT vdd 0 inp inn clk outp outn comparator

* logic input and wire on each output
XLPN lp outp 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XLPP lp outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNN ln outn 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XLNP ln outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWP outp 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XWN outn 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

.control
set num_threads=1
set ngbehavior=hsa
save vdd clk inp inn outp outn

* ramp run
tran 100p 3040n
let half = vecmax(v(vdd)) / 2
let ok = 1

* ramp up: first OUTP rise after the ramp starts
let t_up = -1
meas tran t_up when v(outp)=half rise=1 from=30n > measures.txt
if t_up < 30n
  let ok = 0
  echo ramp up found no flip
end
let t_dn = -1
meas tran t_dn when v(outp)=half fall=1 from=1530n > measures.txt
if t_dn < 1530n
  let ok = 0
  echo ramp down found no flip
end

* input seen at the deciding clock edge
let edge_up = 4.95n + floor((t_up - 4.95n) / 10n) * 10n
let edge_dn = 4.95n + floor((t_dn - 4.95n) / 10n) * 10n
let vd = v(inp) - v(inn)
let vd_up = 99
let vd_dn = 99
meas tran vd_up find vd at=$&edge_up > measures.txt
meas tran vd_dn find vd at=$&edge_dn > measures.txt
if abs(vd_up) > 0.029
  let ok = 0
  echo ramp up flipped at its end
end
if abs(vd_dn) > 0.029
  let ok = 0
  echo ramp down flipped at its end
end

* timing run: the 10-20 ns slot gets the offset plus 1 mV
let offset = (vd_up + vd_dn) / 2
let trim = (offset + 1m) / 2
let offset_mv = offset * 1000
set offset_mv = $&offset_mv
let center_p = offset / 2
let center_n = -offset / 2
set center_p = $&center_p
set center_n = $&center_n
set ramp_ok = $&ok
alter vtrp dc = $&trim
alter vtrn dc = -$&trim
tran 5p 25n
let half = vecmax(v(vdd)) / 2
let ok = $ramp_ok
let t_clk = -1
let t_out = -1
meas tran t_clk when v(clk)=half rise=1 from=10n > measures.txt
meas tran t_out when v(outp)=half rise=1 from=10n > measures.txt
if t_clk < 10n
  let ok = 0
  echo timing run found no clock edge
end
if t_out < t_clk
  let ok = 0
  echo timing run found no decision
end
let decision_ns = (t_out - t_clk) * 1e9
set decision_ns = $&decision_ns
set timing_ok = $&ok

* stepped ramps about the offset for the hysteresis, first free-running, then gated
* The gated clock gives three decisions 10 ns apart in every 200 ns and is low in between, as
* the sequencer gates it. Frame 0 primes the latch low, then 60 decisions step up and 60 step
* down, 0.2 mV a decision over 6 mV either side of the offset. Each step lands 3.5 ns before
* its decision, and both ramps pass the same levels.
let vdd_v = vecmax(v(vdd))
set vddv = $&vdd_v
set hyst_ok = $ramp_ok
set free_mv = 0
set gated_mv = 0
foreach per_frame 1 3
  let per_frame = $per_frame
  let period = 10n + 190n * (per_frame gt 1)
  let n_dec = per_frame + 120
  let dv_step = 0.2m
  let span = 6m

  * clock pattern: rise, high, fall, low for every decision
  let point = vector(8 * n_dec)
  let decision = floor(point / 8)
  let corner = floor((point - 8 * decision) / 2)
  let odd = point - 8 * decision - 2 * corner
  let frame = floor(decision / per_frame)
  let t_d = period * frame + 4.95n + 10n * (decision - per_frame * frame)
  let t_pt = t_d + 0.1n * (corner ge 1) + 4.9n * (corner ge 2) + 0.1n * (corner ge 3)
  let clk_pwl = (1 - odd) * t_pt + odd * $vddv * ((corner ge 1) - (corner ge 3))

  * input staircase, half of each level on either side
  let point = vector(4 * n_dec)
  let decision = floor(point / 4)
  let corner = floor((point - 4 * decision) / 2)
  let odd = point - 4 * decision - 2 * corner
  let frame = floor(decision / per_frame)
  let t_d = period * frame + 4.95n + 10n * (decision - per_frame * frame)
  let x = decision - 1 + corner - per_frame
  let up = (x ge 0) * (x lt 60)
  let down = x ge 60
  let up_level = -span + dv_step * (x + 0.5)
  let down_level = span - dv_step * (x - 59.5)
  let level = (1 - up - down) * (-span - 10m) + up * up_level + down * down_level
  let in_pwl = (1 - odd) * (t_d - 4n + 0.5n * corner) + odd * level / 2
  let in_pwl_n = (1 - odd) * (t_d - 4n + 0.5n * corner) - odd * level / 2

  * ramp windows and the end of the run
  let t_up = period
  let t_down = period * (1 + 60 / per_frame)
  let t_stop = period * (120 / per_frame) + 10n * per_frame + 10n
  let limit = span - dv_step
  set t_up = $&t_up
  set t_down = $&t_down
  set t_stop = $&t_stop
  set limit = $&limit
  set period = $&period

  if per_frame gt 1
    alter @vclk[pulse] = [ 0 0 0 100p 100p 4.9n 10n ]
    alter @vclkg[pwl] = clk_pwl
  end
  alter @vrp[pwl] = in_pwl
  alter @vrn[pwl] = in_pwl_n
  alter vtrp dc = $center_p
  alter vtrn dc = $center_n
  tran 100p $t_stop
  let half = vecmax(v(vdd)) / 2
  let ok = 1

  * trip points: first OUTP rise in the up steps, first fall in the down steps
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v(outp)=half rise=1 from=$t_up > measures.txt
  meas tran t_fall when v(outp)=half fall=1 from=$t_down > measures.txt
  if t_rise < $t_up or t_rise > $t_down
    let ok = 0
    echo stepped ramp up found no flip
  end
  if t_fall < $t_down
    let ok = 0
    echo stepped ramp down found no flip
  end

  * deciding edge: frame, then slot within it
  let since_r = t_rise - 4.95n
  let since_f = t_fall - 4.95n
  let frame_r = floor(since_r / $period)
  let frame_f = floor(since_f / $period)
  let slot_r = floor((since_r - $period * frame_r) / 10n)
  let slot_f = floor((since_f - $period * frame_f) / 10n)
  if slot_r ge $per_frame or slot_f ge $per_frame
    let ok = 0
    echo output moved while the clock was idle
  end
  let edge_r = 4.95n + $period * frame_r + 10n * slot_r
  let edge_f = 4.95n + $period * frame_f + 10n * slot_f
  let vd = v(inp) - v(inn)
  let vs_up = 99
  let vs_dn = 99
  meas tran vs_up find vd at=$&edge_r > measures.txt
  meas tran vs_dn find vd at=$&edge_f > measures.txt
  let center_d = 2 * $center_p
  if abs(vs_up - center_d) > $limit or abs(vs_dn - center_d) > $limit
    let ok = 0
    echo stepped ramp flipped at its end
  end

  * hysteresis: up trip less down trip
  * Each trip point is read at the first decision past it, so a comparator without hysteresis
  * reads one step.
  let h_mv = abs(vs_up - vs_dn) * 1000
  if ok < 1
    set hyst_ok = 0
  end
  if $per_frame lt 2
    set free_mv = $&h_mv
  else
    set gated_mv = $&h_mv
  end
end

if $timing_ok > 0
  echo offset_mv = $offset_mv
  echo decision_ns = $decision_ns
end
if $hyst_ok > 0
  let worst_mv = $free_mv
  if $gated_mv > worst_mv
    let worst_mv = $gated_mv
  end
  echo hysteresis_free_mv = $free_mv
  echo hysteresis_gated_mv = $gated_mv
  echo hysteresis_mv = $&worst_mv
end
.endc

.end
