Comparator offset and decision time

* supplies and common mode
VDD vdd 0 {vdd}
VCM cm 0 0.9

* clock, 100 MHz, rising at 5 ns + k * 10 ns
VCLK clk_src 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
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

if ok > 0
  let decision_ns = (t_out - t_clk) * 1e9
  echo offset_mv = $offset_mv
  echo decision_ns = $&decision_ns
end
.endc

.end
