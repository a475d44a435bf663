mikshape input-referred noise

* ngspice has no periodic noise analysis and its devices are silent in transient, so every part
* is an estimate from .noise at an operating point that a transient has led the circuit into.

.include $ROOT/spice/mikshape_core.sp

* analog core, first-stage decisions held at zero
X1 vdd 0 vinp vinn vrefp vrefn vcm
+ trk1 top1 amp 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 c1p c1n
+ trk2 top2 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 c2p c2n mikshape_core

* supplies and references
VDD vdd 0 {vdd}
VREFP vrefp_src 0 1.4
VREFN vrefn_src 0 0.4
VCM vcm_src 0 0.9
RREFP vrefp_src vrefp 2
RREFN vrefn_src vrefn 2
RVCM vcm_src vcm 2

* differential input, 0 V and then 100 mV for the first sample, through 100 ohm a side
* The source resistors are noiseless because their noise belongs to the signal source.
VIN din 0 dc 0 pwl(0 0 50n 0 51n 0.1 150n 0.1 151n 0) ac 1
VINCM incm 0 0.9
EINP vinp_src incm din 0 0.5
EINN vinn_src incm din 0 -0.5
RINP vinp_src vinp 100 noisy=0
RINN vinn_src vinn 100 noisy=0

* sequencing, conversions at 10 ns and 210 ns, the second held in amplify
* The dc values are the amplify state. The control section switches them to tracking with alter.
VTOP1 top1 0 dc 0 pwl(0 0 10n 0 10.15n {vdd} 59.85n {vdd} 60n 0 210n 0 210.15n {vdd} 259.85n {vdd}
+ 260n 0)
VTRK1 trk1 0 dc 0 pwl(0 0 10n 0 10.15n {vdd} 64.85n {vdd} 65n 0 210n 0 210.15n {vdd} 264.85n {vdd}
+ 265n 0)
VAMP amp 0 dc {vdd} pwl(0 0 100n 0 100.15n {vdd} 205n {vdd} 205.15n 0 300n 0 300.15n {vdd})
VTOP2 top2 0 dc {vdd} pwl(0 {vdd} 200n {vdd} 200.15n 0 290n 0 290.15n {vdd})
VTRK2 trk2 0 dc {vdd} pwl(0 {vdd} 205n {vdd} 205.15n 0 300n 0 300.15n {vdd})

* ties for .op and .noise
* The sources take the settled values of the transient before .op. 1 GOhm keeps the ties out of
* the transient, and they are noiseless because the real nodes have no such path to DC.
RTGP x1.gbp tiegp 1e9 noisy=0
RTGN x1.gbn tiegn 1e9 noisy=0
RTTP x1.topp tietp 1e9 noisy=0
RTTN x1.topn tietn 1e9 noisy=0
RTCM x1.cmfb tiecm 1e9 noisy=0
VTGP tiegp 0 dc 0
VTGN tiegn 0 dc 0
VTTP tietp 0 dc 0.9
VTTN tietn 0 dc 0.9
VTCM tiecm 0 dc 0.9

* sampled-charge probes, top plate less the bottom-plate share (Cu / Ctot = gain / units)
* The top-plate voltage alone also carries the bottom switches' noise far above the top switch's
* pole, where it moves no charge, and its integral then grows with the upper frequency. Each probe
* is an observer (its output drives nothing), and its coefficient is set from the measured gain.
* BQ1 is the only line that names nets inside the first-stage array, the units' bottom plates as
* the extraction names them.
VK1 k1 0 dc 0
VK2 k2 0 dc 0
BQ1 q1 0 v = v(x1.topp) - v(x1.topn) - v(k1) * (v(x1.xa1.xp0_bot) + v(x1.xa1.xp1_bot)
+ + v(x1.xa1.xp2_bot) + v(x1.xa1.xp3_bot) + v(x1.xa1.xp4_bot) + v(x1.xa1.xp5_bot)
+ + v(x1.xa1.xp6_bot) + v(x1.xa1.xp7_bot) - v(x1.xa1.xn0_bot) - v(x1.xa1.xn1_bot)
+ - v(x1.xa1.xn2_bot) - v(x1.xa1.xn3_bot) - v(x1.xa1.xn4_bot) - v(x1.xa1.xn5_bot)
+ - v(x1.xa1.xn6_bot) - v(x1.xa1.xn7_bot))
BQ2 q2 0 v = v(t2cp) - v(t2cn) - v(k2) * (64 * (v(xa2c.xp0.bot) - v(xa2c.xn0.bot))
+ + 32 * (v(xa2c.xp1.bot) - v(xa2c.xn1.bot)) + 16 * (v(xa2c.xp2.bot) - v(xa2c.xn2.bot))
+ + 8 * (v(xa2c.xp3.bot) - v(xa2c.xn3.bot)) + 4 * (v(xa2c.xp4.bot) - v(xa2c.xn4.bot))
+ + 2 * (v(xa2c.xp5.bot) - v(xa2c.xn5.bot)) + v(xa2c.xp6.bot) - v(xa2c.xn6.bot)
+ + v(xa2c.xp7.bot) - v(xa2c.xn7.bot))

* stage-2 array copy on quiet inputs, for the stage-2 sampling part alone
* In the chain the stage-2 sampled charge also holds the amplifier's noise, which is part 2. The
* copy's inputs are ideal sources at the output common mode, in place of the closed-loop output.
XA2C vdd 0 a2cp a2cn vrefp vrefn vcm t2cp t2cn trk2 top2
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac2_array
XC2C vdd 0 t2cp t2cn 0 c2cp c2cn comparator
CWT2CP t2cp 0 20f
CWT2CN t2cn 0 20f
CWC2CP c2cp 0 10f
CWC2CN c2cn 0 10f
VA2CP a2cp 0 0.9
VA2CN a2cn 0 0.9

* comparators alone, for the integration time and the gain to the drains
* Stage 1 has its inputs on the summing-node load (about 230 fF), stage 2 on the stage-2 top
* plates (about 0.72 pF). A priming decision at 5 ns is followed by the timed one at 20 ns.
XCMP1 vdd 0 k1inp k1inn clkk1 k1op k1on comparator
XCK1P k1inp 0 sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6
XCK1N k1inn 0 sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6
RK1P kinp_src k1inp 2k noisy=0
RK1N kinn_src k1inn 2k noisy=0
RCLK1 clkk_src clkk1 100
CWK1P k1op 0 10f
CWK1N k1on 0 10f

XCMP2 vdd 0 k2inp k2inn clkk2 k2op k2on comparator
XCK2P k2inp 0 sky130_fd_pr__cap_mim_m3_1 w=18.8 l=18.8
XCK2N k2inn 0 sky130_fd_pr__cap_mim_m3_1 w=18.8 l=18.8
RK2P kinp_src k2inp 100 noisy=0
RK2N kinn_src k2inn 100 noisy=0
RCLK2 clkk_src clkk2 100
CWK2P k2op 0 10f
CWK2N k2on 0 10f

VKD kd 0 dc 0 pwl(0 -0.025 12n -0.025 12.1n 0.001)
VKCM kcm 0 0.9
EKP kinp_src kcm kd 0 0.5
EKN kinn_src kcm kd 0 -0.5
VCLKK clkk_src 0 dc 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd})

* comparators frozen in the integration phase
* The clock is high, the drains are held at VDD - 0.3 V and the latch nodes at VDD, so the tail
* and input pair sit as they do while the drains discharge. The held drains' current difference
* is the output.
XFRZ1 vdd 0 f1inp f1inn vdd f1op f1on comparator
XFRZ2 vdd 0 f2inp f2inn vdd f2op f2on comparator
VFD fd 0 dc 0 ac 1
EF1P f1inp kcm fd 0 0.5
EF1N f1inn kcm fd 0 -0.5
EF2P f2inp kcm fd 0 0.5
EF2N f2inn kcm fd 0 -0.5
VH1DP xfrz1.dp 0 dc {vdd - 0.3}
VH1DN xfrz1.dn 0 dc {vdd - 0.3}
VH1XP xfrz1.xp 0 dc {vdd}
VH1XN xfrz1.xn 0 dc {vdd}
VH2DP xfrz2.dp 0 dc {vdd - 0.3}
VH2DN xfrz2.dn 0 dc {vdd - 0.3}
VH2XP xfrz2.xp 0 dc {vdd}
VH2XN xfrz2.xn 0 dc {vdd}
BF1 f1out 0 v = 1k * (i(vh1dn) - i(vh1dp))
BF2 f2out 0 v = 1k * (i(vh2dn) - i(vh2dp))
BTEMP tk 0 v = temper

.option noinit

.control
set num_threads=1
set ok = 1
set ok_comp = 1

* transient through tracking, one sample of 100 mV and a held amplify
echo "running the transient"
save vdd vinp vinn x1.gbp x1.gbn x1.topp x1.topn x1.outp x1.outn x1.top2p x1.top2n x1.cmfb
save tk clkk1 k1inp k1inn xcmp1.dp xcmp1.dn k1op clkk2 k2inp k2inn xcmp2.dp xcmp2.dn k2op
tran 1n 500n
let vdd_v = v(vdd)[0]
set vddv = $&vdd_v
let half = vdd_v / 2
let temp_c = v(tk)[0]
set tranplot = $curplot

* integration time and drain gain of each comparator for 1 mV
* The integration runs from the clock edge until the drains' mean has fallen 0.45 V, where the
* latch pair turns on. Its gain is the drain difference then over the input at the edge.
let t_int = vector(2)
let g_int = vector(2)
let t_dec = vector(2)
let j = 0
foreach stage 1 2
  let clk_vec = v(clkk{$stage})
  let in_vec = v(k{$stage}inp) - v(k{$stage}inn)
  let dm_vec = (v(xcmp{$stage}.dp) + v(xcmp{$stage}.dn)) / 2
  let dd_vec = v(xcmp{$stage}.dn) - v(xcmp{$stage}.dp)
  let op_vec = v(k{$stage}op)
  let t_clk = -1
  let t_end = -1
  let t_out = -1
  let v_in = 0
  let d_end = 0
  let d_rst = 0
  meas tran t_clk when clk_vec=half rise=1 from=15n > /dev/null
  meas tran d_rst find dm_vec at=19.9n > /dev/null
  let d_mark = d_rst - 0.45
  meas tran t_end when dm_vec=$&d_mark fall=1 from=19.9n > /dev/null
  meas tran t_out when op_vec=half rise=1 from=15n > /dev/null
  if t_clk < 15n or t_end < t_clk or t_out < t_end
    set ok_comp = 0
    echo "comparator of stage $stage made no timed decision"
  else
    meas tran v_in find in_vec at=$&t_clk > /dev/null
    meas tran d_end find dd_vec at=$&t_end > /dev/null
    let t_int[$&j] = t_end - t_clk
    let g_int[$&j] = d_end / v_in
    let t_dec[$&j] = t_out - t_clk
  end
  let t_int_ps = t_int[$&j] * 1e12
  let t_dec_ps = t_dec[$&j] * 1e12
  let g_int_j = g_int[$&j]
  echo "stage $stage comparator: integration $&t_int_ps ps, drain gain $&g_int_j, decision $&t_dec_ps ps"
  if g_int_j < 1
    set ok_comp = 0
    echo "stage $stage comparator drain gain out of range"
  end
  let j = j + 1
end

* node values on a 1 ns grid
let vind = v(vinp) - v(vinn)
let top1d = v(x1.topp) - v(x1.topn)
let top2d = v(x1.top2p) - v(x1.top2n)
let outd = v(x1.outp) - v(x1.outn)
let outc = (v(x1.outp) + v(x1.outn)) / 2
let sumc = (v(x1.topp) + v(x1.topn)) / 2
let gp = v(x1.gbp)
let gn = v(x1.gbn)
let tp = v(x1.topp)
let tn = v(x1.topn)
let op = v(x1.outp)
let on = v(x1.outn)
let cm = v(x1.cmfb)
let t2p = v(x1.top2p)
let t2n = v(x1.top2n)
linearize vind top1d top2d outd outc sumc gp gn tp tn op on cm t2p t2n
set linplot = $curplot
let t_int = {$tranplot}.t_int
let g_int = {$tranplot}.g_int
let kt = 1.380649e-23 * ({$tranplot}.temp_c + 273.15)

* sampling gains of the 100 mV sample, read before amplify and before the next tracking
let gain1 = abs(top1d[95] / vind[59])
let gain2 = abs(top2d[260] / outd[199])
if gain1 < 0.3 or gain1 > 1 or gain2 < 0.5 or gain2 > 1
  set ok = 0
  echo "sampling gains out of range: stage 1 $&gain1, stage 2 $&gain2"
else
  echo "sampling_gain1 = $&gain1"
  echo "sampling_gain2 = $&gain2"
end
let k1_v = gain1 / 8
let k2_v = gain2 / 128
alter vk1 dc = k1_v
alter vk2 dc = k2_v

* amplify state at the end of the transient
let outd_tr = outd[500]
let outc_tr = outc[500]
let sumc_tr = sumc[500]
let cm_tr = cm[500]
let d_tie = tp[500] - tn[500]
let c_tie = sumc_tr
let m_tie = cm_tr
let c_prev = 0
let m_prev = 0
let c_missprev = 0
let m_missprev = 0

* match the summing-node and CMFB node values first
* Junction leakage through 1 GOhm still drops millivolts, so the ties are stepped by secant.
echo "tying the amplify state"
let k = 0
repeat 6
  alter vttp dc = c_tie + d_tie / 2
  alter vttn dc = c_tie - d_tie / 2
  alter vtcm dc = m_tie
  op
  let sc_op = (v(x1.topp) + v(x1.topn)) / 2
  let cm_op = v(x1.cmfb)
  set opplot = $curplot
  setplot $linplot
  let c_miss = {$opplot}.sc_op - sumc_tr
  let m_miss = {$opplot}.cm_op - cm_tr
  let c_step = -c_miss
  let m_step = -m_miss
  if k > 0 and abs(c_miss - c_missprev) > 1e-12
    let c_step = -c_miss * (c_tie - c_prev) / (c_miss - c_missprev)
  end
  if k > 0 and abs(m_miss - m_missprev) > 1e-12
    let m_step = -m_miss * (m_tie - m_prev) / (m_miss - m_missprev)
  end
  let c_prev = c_tie
  let m_prev = m_tie
  let c_missprev = c_miss
  let m_missprev = m_miss
  let c_tie = c_tie + c_step
  let m_tie = m_tie + m_step
  let k = k + 1
end

* bisect the CMFB tie on the output common mode
* With CMFB tied the common-mode gain is thousands, so a secant from a railed output diverges.
let m_lo = m_tie - 10m
let m_hi = m_tie + 10m
let hi_miss = 0
let lo_miss = 0
alter vttp dc = c_tie + d_tie / 2
alter vttn dc = c_tie - d_tie / 2
alter vtcm dc = m_lo
op
let oc_op = (v(x1.outp) + v(x1.outn)) / 2
set opplot = $curplot
setplot $linplot
let lo_miss = {$opplot}.oc_op - outc_tr
alter vtcm dc = m_hi
op
let oc_op = (v(x1.outp) + v(x1.outn)) / 2
set opplot = $curplot
setplot $linplot
let hi_miss = {$opplot}.oc_op - outc_tr
if lo_miss * hi_miss > 0
  set ok = 0
  echo "output common mode not bracketed by the CMFB tie"
end
repeat 30
  let m_mid = (m_lo + m_hi) / 2
  alter vtcm dc = m_mid
  op
  let oc_op = (v(x1.outp) + v(x1.outn)) / 2
  set opplot = $curplot
  setplot $linplot
  let mid_miss = {$opplot}.oc_op - outc_tr
  if mid_miss * lo_miss > 0
    let m_lo = m_mid
    let lo_miss = mid_miss
  else
    let m_hi = m_mid
  end
end
let m_tie = (m_lo + m_hi) / 2
alter vtcm dc = m_tie

* secant on the differential tie for the output difference
let d_prev = 0
let d_missprev = 0
let k = 0
repeat 5
  alter vttp dc = c_tie + d_tie / 2
  alter vttn dc = c_tie - d_tie / 2
  op
  let od_op = v(x1.outp) - v(x1.outn)
  set opplot = $curplot
  setplot $linplot
  let d_miss = {$opplot}.od_op - outd_tr
  let d_step = d_miss / 1000
  if k > 0 and abs(d_miss - d_missprev) > 1e-12
    let d_step = -d_miss * (d_tie - d_prev) / (d_miss - d_missprev)
  end
  let d_prev = d_tie
  let d_missprev = d_miss
  let d_tie = d_tie + d_step
  let k = k + 1
end

* check the tied state against the transient
alter vttp dc = c_tie + d_tie / 2
alter vttn dc = c_tie - d_tie / 2
op
let op_op = v(x1.outp)
let on_op = v(x1.outn)
let tp_op = v(x1.topp)
let tn_op = v(x1.topn)
let cm_op = v(x1.cmfb)
let t2p_op = v(x1.top2p)
let t2n_op = v(x1.top2n)
set ampop = $curplot
setplot $linplot
let a0 = abs({$ampop}.op_op - op[500])
let a1 = abs({$ampop}.on_op - on[500])
let a2 = abs({$ampop}.tp_op - tp[500])
let a3 = abs({$ampop}.tn_op - tn[500])
let a4 = abs({$ampop}.cm_op - cm[500])
let a5 = abs({$ampop}.t2p_op - t2p[500])
let a6 = abs({$ampop}.t2n_op - t2n[500])
compose miss values $&a0 $&a1 $&a2 $&a3 $&a4 $&a5 $&a6
let worst_amp = vecmax(miss)
let worst_amp_mv = worst_amp * 1000
echo "amplify operating point against the transient: worst node off by $&worst_amp_mv mV"
if worst_amp > 3m
  set ok = 0
end

* residue amplifier and stage-2 sampling
echo "running .noise in amplify"
delete all
save all
noise v(x1.outp, x1.outn) vin dec 10 1k 100g
let n_out = onoise_total
echo "residue amplifier output noise $&n_out V rms"
set n_outv = $&n_out
noise v(q2) vin dec 10 1k 100g
let n_q2 = onoise_total
set n_q2v = $&n_q2
echo "stage-2 sampled charge noise $&n_q2 V rms"

* bias resistor noise
noise v(x1.vbn) vin dec 2 1k 1meg 1
let rdeg_noise = onoise_total_r.x1.xbias.xrdeg.rbody
if rdeg_noise > 0
  echo "bias resistor noise at vbn $&rdeg_noise V rms"
else
  set ok = 0
  echo "bias resistor makes no noise"
end

* tracking state at 50 ns
echo "tying the tracking state"
setplot $linplot
alter vtop1 dc = $vddv
alter vtrk1 dc = $vddv
alter vamp dc = 0
let gp_tr = gp[50]
let gn_tr = gn[50]

* bisect the gate ties on the gate voltage
* The boost capacitor's top plate leaks to VDD through the precharge device, so the tie that holds
* the gate at its tracking value sits well above it.
let gp_lo = gp_tr
let gn_lo = gn_tr
let gp_hi = gp_tr + 1e4
let gn_hi = gn_tr + 1e4
repeat 44
  let gp_tie = (gp_lo + gp_hi) / 2
  let gn_tie = (gn_lo + gn_hi) / 2
  alter vtgp dc = gp_tie
  alter vtgn dc = gn_tie
  op
  let gp_op = v(x1.gbp)
  let gn_op = v(x1.gbn)
  set opplot = $curplot
  setplot $linplot
  let gp_miss = {$opplot}.gp_op - gp_tr
  let gn_miss = {$opplot}.gn_op - gn_tr
  if gp_miss > 0
    let gp_hi = gp_tie
  else
    let gp_lo = gp_tie
  end
  if gn_miss > 0
    let gn_hi = gn_tie
  else
    let gn_lo = gn_tie
  end
end
let gp_tie = (gp_lo + gp_hi) / 2
let gn_tie = (gn_lo + gn_hi) / 2
alter vtgp dc = gp_tie
alter vtgn dc = gn_tie
op
let gp_op = v(x1.gbp)
let gn_op = v(x1.gbn)
let tp_op = v(x1.topp)
let tn_op = v(x1.topn)
set trkop = $curplot
setplot $linplot
let a0 = abs({$trkop}.gp_op - gp_tr)
let a1 = abs({$trkop}.gn_op - gn_tr)
let a2 = abs({$trkop}.tp_op - tp[50])
let a3 = abs({$trkop}.tn_op - tn[50])
compose miss values $&a0 $&a1 $&a2 $&a3
let worst_trk = vecmax(miss)
let worst_trk_mv = worst_trk * 1000
echo "tracking operating point against the transient: worst node off by $&worst_trk_mv mV"
if worst_trk > 3m
  set ok = 0
end

* stage-1 sampling
echo "running .noise in tracking"
noise v(q1) vin dec 10 1k 100g
let n_q1 = onoise_total
echo "stage-1 sampled charge noise $&n_q1 V rms"
set n_q1v = $&n_q1

* frozen comparators: drain capacitance from the held drain's admittance at 100 MHz
echo "running the frozen comparators"
setplot $linplot
let s_white = vector(2)
let c_drain = vector(2)
let comp_in = vector(2)
let gm_frozen = vector(2)
delete all
save all
alter @vfd[acmag] = 0
alter @vh1dp[acmag] = 1
alter @vh2dp[acmag] = 1
ac lin 1 100meg 100meg
let c1_ac = imag(-i(vh1dp)) / (2 * pi * 100e6)
let c2_ac = imag(-i(vh2dp)) / (2 * pi * 100e6)
set acplot = $curplot
setplot $linplot
let c_drain[0] = {$acplot}.c1_ac
let c_drain[1] = {$acplot}.c2_ac
alter @vh1dp[acmag] = 0
alter @vh2dp[acmag] = 0
alter @vfd[acmag] = 1

* white input-referred density, read at 1 GHz
* There the input pair's flicker noise has fallen to a few percent and the gate-drain feedthrough
* has not yet set in.
let j = 0
foreach stage 1 2
  noise v(f{$stage}out) vfd dec 20 10meg 10g
  setplot previous
  let m_f = abs(frequency - 1e9)
  let s_1g = vecmax((m_f eq vecmin(m_f)) * inoise_spectrum)
  let gm_10m = onoise_spectrum[0] / inoise_spectrum[0] / 1k
  set nzplot = $curplot
  setplot $linplot
  let s_white[$&j] = {$nzplot}.s_1g
  let gm_frozen[$&j] = {$nzplot}.gm_10m
  let j = j + 1
end

* sigma^2 = S_v / (2 T_int) plus each drain's kT/C reset noise through the drain gain
let j = 0
repeat 2
  let s_j = s_white[$&j]
  let t_j = t_int[$&j]
  let g_j = g_int[$&j]
  let c_j = c_drain[$&j]
  let var_int = 0
  let var_rst = 0
  let g_frozen = 0
  if t_j > 0 and g_j > 0 and c_j > 0 and s_j > 0
    let g_frozen = gm_frozen[$&j] * t_j / c_j
  end
  * The tail is still turning on for much of T_int, so the frozen gain overstates the
  * transient's. The integration time is shortened by their ratio, which keeps the estimate
  * on the safe side.
  if g_frozen > 0
    let t_eff = t_j * g_j / g_frozen
    if t_eff > t_j
      let t_eff = t_j
    end
    let var_int = s_j * s_j / (2 * t_eff)
    let var_rst = 2 * kt / c_j / (g_j * g_j)
  else
    set ok_comp = 0
  end
  let comp_in[$&j] = sqrt(var_int + var_rst)
  let s_nv = s_j * 1e9
  let c_ff = c_j * 1e15
  let int_mv = sqrt(var_int) * 1000
  let rst_mv = sqrt(var_rst) * 1000
  let stage = j + 1
  echo "stage $&stage comparator: $&s_nv nV/rtHz white, drain $&c_ff fF, integration $&int_mv mV, reset $&rst_mv mV rms at its input"
  echo "stage $&stage comparator: frozen gm T_int / C_drain is $&g_frozen against the transient's drain gain $&g_j"
  let j = j + 1
end

* refer to the input and sum in power
if $n_q1v <= 0 or $n_outv <= 0 or $n_q2v <= 0
  set ok = 0
end
let p1 = $n_q1v / gain1 * 1000
let p2 = $n_outv / 4 * 1000
let p3 = $n_q2v / gain2 / 4 * 1000
let p4 = comp_in[1] / gain2 / 4 * 1000
let comp1_mv = comp_in[0] * 1000
let comp2_mv = comp_in[1] * 1000
let total = sqrt(p1 * p1 + p2 * p2 + p3 * p3 + p4 * p4)
echo "every figure below is an estimate from .noise, with the comparators frozen in their integration phase"
if $ok_comp > 0
  echo "comp1_noise_mv = $&comp1_mv"
  echo "comp2_noise_mv = $&comp2_mv"
end
if $ok > 0
  echo "noise_sampling_mv = $&p1"
  echo "noise_amplifier_mv = $&p2"
  echo "noise_stage2_mv = $&p3"
  if $ok_comp > 0
    echo "noise_comparator_mv = $&p4"
    echo "input_noise_mv = $&total"
  end
end
.endc
.end
