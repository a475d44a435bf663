mikshape input-referred noise

* ngspice has no periodic noise analysis and its devices are silent in transient, so each part is
* an estimate from .noise at an operating point that the transient has led the circuit into.

* converter chain with the top-level wire loads
XA1 vdd 0 vinp vinn gbp gbn vrefp vrefn vcm topp topn outp outn trk1 top1 amp
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac1_array
XSBP vdd 0 vinp trk1 gbp sample_boost
XSBN vdd 0 vinn trk1 gbn sample_boost
XC1 vdd 0 topp topn clkc1 c1p c1n comparator
XAMP vdd 0 topn topp outp outn vcm vbp vbpc vbnc vbn amp cmfb residue_amp
XBIAS vdd 0 vbp vbpc vbnc vbn bias_gen
XA2 vdd 0 outp outn vrefp vrefn vcm top2p top2n trk2 top2
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac2_array
XC2 vdd 0 top2p top2n clkc2 c2p c2n comparator
CWGBP gbp 0 10f
CWGBN gbn 0 10f
CWTOPP topp 0 10f
CWTOPN topn 0 10f
CWC1P c1p 0 10f
CWC1N c1n 0 10f
CWOUTP outp 0 60f
CWOUTN outn 0 60f
CWT2P top2p 0 20f
CWT2N top2n 0 20f
CWC2P c2p 0 10f
CWC2N c2n 0 10f

* supplies and references
VDD vdd 0 {vdd}
VREFP vrefp_src 0 1.4
VREFN vrefn_src 0 0.4
VCM vcm_src 0 0.9
RREFP vrefp_src vrefp 2
RREFN vrefn_src vrefn 2
RVCM vcm_src vcm 2
XDREFP vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6 mult=6
XDREFN vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6 mult=6
XDVCM vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6 mult=6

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
VCLKC1 clkc1 0 0
VCLKC2 clkc2 0 0

* ties for .op and .noise
* The sources take the settled values of the transient before .op. 1 TOhm keeps the ties out of
* the transient, and they are noiseless because the real nodes have no such path to DC.
RTGP gbp tiegp 1e12 noisy=0
RTGN gbn tiegn 1e12 noisy=0
RTTP topp tietp 1e12 noisy=0
RTTN topn tietn 1e12 noisy=0
RTCM cmfb tiecm 1e12 noisy=0
VTGP tiegp 0 dc 0
VTGN tiegn 0 dc 0
VTTP tietp 0 dc 0.9
VTTN tietn 0 dc 0.9
VTCM tiecm 0 dc 0.9

* sampled-charge probes, top plate less the bottom-plate share (Cu / Ctot = gain / units)
* The top-plate voltage alone also carries the bottom switches' noise far above the top switch's
* pole, where it moves no charge, and its integral then grows with the upper frequency. Each probe
* is an observer (its output drives nothing), and its coefficient is set from the measured gain.
VK1 k1 0 dc 0
VK2 k2 0 dc 0
BQ1 q1 0 v = v(topp) - v(topn) - v(k1) * (v(xa1.xp0.bot) + v(xa1.xp1.bot) + v(xa1.xp2.bot)
+ + v(xa1.xp3.bot) + v(xa1.xp4.bot) + v(xa1.xp5.bot) + v(xa1.xp6.bot) + v(xa1.xp7.bot)
+ - v(xa1.xn0.bot) - v(xa1.xn1.bot) - v(xa1.xn2.bot) - v(xa1.xn3.bot) - v(xa1.xn4.bot)
+ - v(xa1.xn5.bot) - v(xa1.xn6.bot) - v(xa1.xn7.bot))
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
XC2C vdd 0 t2cp t2cn clkc2 c2cp c2cn comparator
CWT2CP t2cp 0 20f
CWT2CN t2cn 0 20f
CWC2CP c2cp 0 10f
CWC2CN c2cn 0 10f
VA2CP a2cp 0 0.9
VA2CN a2cn 0 0.9

* stage-2 comparator alone, inputs on the stage-2 top-plate capacitance (about 0.72 pF)
XCMP vdd 0 cinp cinn clkc cop con comparator
XCCP cinp 0 sky130_fd_pr__cap_mim_m3_1 w=18.8 l=18.8
XCCN cinn 0 sky130_fd_pr__cap_mim_m3_1 w=18.8 l=18.8
CWCOP cop 0 10f
CWCON con 0 10f
VCD cd 0 dc 0 pwl(0 -0.025 12n -0.025 12.1n 0.001) ac 1
VCCM ccm 0 0.9
ECP cinp_src ccm cd 0 0.5
ECN cinn_src ccm cd 0 -0.5
RCP cinp_src cinp 100 noisy=0
RCN cinn_src cinn 100 noisy=0

* comparator clock, a priming decision at 5 ns and the timed one at 20 ns
VCLKC clkc_src 0 dc 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd})
RCLKC clkc_src clkc 100

.option noinit

.control
set num_threads=1
set ok = 1
set ok_comp = 1

* transient through tracking, one sample of 100 mV and a held amplify
echo "running the transient"
save vdd clkc cop con vinp vinn gbp gbn topp topn outp outn top2p top2n cmfb
tran 1n 500n
set tranplot = $curplot
let vdd_v = v(vdd)[0]
set vddv = $&vdd_v

* comparator decision time for 1 mV
let half = vdd_v / 2
let t_clk = -1
let t_p = -1
let t_n = -1
meas tran t_clk when v(clkc)=half rise=1 from=15n > /dev/null
meas tran t_p when v(cop)=half rise=1 from=15n > /dev/null
meas tran t_n when v(con)=half fall=1 from=15n > /dev/null
let t_out = t_p
if t_n > 0 and (t_n < t_p or t_p < 0)
  let t_out = t_n
end
let t_dec = t_out - t_clk
if t_clk < 15n or t_out < t_clk
  set ok_comp = 0
  echo "comparator made no decision"
  let t_dec = 1
end
let f_nb = 1 / (2 * t_dec)
set f_nbv = $&f_nb
let t_dec_ps = t_dec * 1e12
echo "comparator decision time $&t_dec_ps ps, noise bandwidth $f_nbv Hz"

* node values on a 1 ns grid
let vind = v(vinp) - v(vinn)
let top1d = v(topp) - v(topn)
let top2d = v(top2p) - v(top2n)
let outd = v(outp) - v(outn)
let outc = (v(outp) + v(outn)) / 2
let sumc = (v(topp) + v(topn)) / 2
let gp = v(gbp)
let gn = v(gbn)
let tp = v(topp)
let tn = v(topn)
let op = v(outp)
let on = v(outn)
let cm = v(cmfb)
let t2p = v(top2p)
let t2n = v(top2n)
linearize vind top1d top2d outd outc sumc gp gn tp tn op on cm t2p t2n
set linplot = $curplot

* sampling gains of the 100 mV sample, read before amplify and before the next tracking
let gain1 = abs(top1d[95] / vind[59])
let gain2 = abs(top2d[260] / outd[199])
echo "sampling gains: stage 1 $&gain1, stage 2 $&gain2"
if gain1 < 0.3 or gain1 > 1 or gain2 < 0.5 or gain2 > 1
  set ok = 0
  echo "sampling gain out of range"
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
* Junction leakage through 1 TOhm drops up to volts, so the ties are stepped by secant.
echo "tying the amplify state"
let k = 0
repeat 6
  alter vttp dc = c_tie + d_tie / 2
  alter vttn dc = c_tie - d_tie / 2
  alter vtcm dc = m_tie
  op
  let sc_op = (v(topp) + v(topn)) / 2
  let cm_op = v(cmfb)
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
let oc_op = (v(outp) + v(outn)) / 2
set opplot = $curplot
setplot $linplot
let lo_miss = {$opplot}.oc_op - outc_tr
alter vtcm dc = m_hi
op
let oc_op = (v(outp) + v(outn)) / 2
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
  let oc_op = (v(outp) + v(outn)) / 2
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
  let od_op = v(outp) - v(outn)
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
let op_op = v(outp)
let on_op = v(outn)
let tp_op = v(topp)
let tn_op = v(topn)
let cm_op = v(cmfb)
let t2p_op = v(top2p)
let t2n_op = v(top2n)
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
noise v(outp, outn) vin dec 10 1k 100g
let n_out = onoise_total
echo "residue amplifier output noise $&n_out V rms"
set n_outv = $&n_out
noise v(q2) vin dec 10 1k 100g
let n_q2 = onoise_total
set n_q2v = $&n_q2
echo "stage-2 sampled charge noise $&n_q2 V rms"

* bias resistor noise
noise v(vbn) vin dec 2 1k 1meg 1
let rdeg_noise = onoise_total_r.xbias.xrdeg.rbody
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
* the gate at its tracking value can be volts above it.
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
  let gp_op = v(gbp)
  let gn_op = v(gbn)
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
let gp_op = v(gbp)
let gn_op = v(gbn)
let tp_op = v(topp)
let tn_op = v(topn)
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

* comparator at its symmetric point in evaluation
echo "running .noise of the comparator"
delete all
save all
alter vclkc dc = $vddv
op
let xd = abs(v(xcmp.xp) - v(xcmp.xn))
let dd = abs(v(xcmp.dp) - v(xcmp.dn))
let xp_op = v(xcmp.xp)
let dp_op = v(xcmp.dp)
echo "comparator operating point: XP at $&xp_op V, DP at $&dp_op V, XP - XN $&xd V, DP - DN $&dd V"
if xd > 1m or dd > 1m
  set ok_comp = 0
  echo "comparator symmetric operating point not found"
end

* The input-referred density is integrated from 1 kHz, like the other parts, up to 1 / (2 t_dec),
* the noise bandwidth of an integrator that runs for the decision time. At this static point the
* input pair is in triode (DP near ground), so the estimate is high for a regenerating comparator.
set n_compv = 0
if $ok_comp > 0
  noise v(xcmp.xp, xcmp.xn) vcd dec 10 1k $f_nbv
  let n_comp = inoise_total
  echo "comparator input noise $&n_comp V rms"
  set n_compv = $&n_comp
end

* refer to the input and sum in power
setplot $linplot
if $n_q1v <= 0 or $n_outv <= 0 or $n_q2v <= 0
  set ok = 0
end
if $n_compv <= 0
  set ok_comp = 0
end
let p1 = $n_q1v / gain1 * 1000
let p2 = $n_outv / 4 * 1000
let p3 = $n_q2v / gain2 / 4 * 1000
let p4 = $n_compv / 4 * 1000
let total = sqrt(p1 * p1 + p2 * p2 + p3 * p3 + p4 * p4)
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
