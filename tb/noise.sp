mikshape input-referred noise

* ngspice has no periodic noise analysis and its devices are silent in transient, so every part
* below is an estimate from .noise at an operating point that a transient has led the circuit into.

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

* differential input through 100 ohm a side
* The source resistors are noiseless because their noise belongs to the signal source.
VIN din 0 dc 0 pwl(0 0 150n 0 151n 0.1 350n 0.1 351n 0) ac 1
VINCM incm 0 0.9
EINP vinp_src incm din 0 0.5
EINN vinn_src incm din 0 -0.5
RINP vinp_src vinp 100 noisy=0
RINN vinn_src vinn 100 noisy=0

* sequencing: hold until 10 ns, then conversions at 10, 210 and 410 ns, the last held in amplify
* The dc values are the amplify state; the control section sets the tracking state with alter.
VTOP1 top1 0 dc 0 pwl(0 0 10n 0 10.15n {vdd} 59.85n {vdd} 60n 0 210n 0 210.15n {vdd} 259.85n {vdd}
+ 260n 0 410n 0 410.15n {vdd} 459.85n {vdd} 460n 0)
VTRK1 trk1 0 dc 0 pwl(0 0 10n 0 10.15n {vdd} 64.85n {vdd} 65n 0 210n 0 210.15n {vdd} 264.85n {vdd}
+ 265n 0 410n 0 410.15n {vdd} 464.85n {vdd} 465n 0)
VAMP amp 0 dc {vdd} pwl(0 0 100n 0 100.15n {vdd} 205n {vdd} 205.15n 0 300n 0 300.15n {vdd} 405n {vdd}
+ 405.15n 0 500n 0 500.15n {vdd})
VTOP2 top2 0 dc {vdd} pwl(0 {vdd} 200n {vdd} 200.15n 0 290n 0 290.15n {vdd} 400n {vdd} 400.15n 0
+ 490n 0 490.15n {vdd})
VTRK2 trk2 0 dc {vdd} pwl(0 {vdd} 205n {vdd} 205.15n 0 300n 0 300.15n {vdd} 405n {vdd} 405.15n 0
+ 500n 0 500.15n {vdd})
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

* comparator clock: a priming decision at 5 ns, the timed one at 20 ns
VCLKC clkc_src 0 dc 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd})
RCLKC clkc_src clkc 100

.control
set num_threads=1
set ok = 1

* tracking state and comparator decision
save vdd topp topn gbp gbn vinp vinn clkc cop con
tran 0.1n 50n
let vdd_v = v(vdd)[length(v(vdd)) - 1]
set vddv = $&vdd_v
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
  set ok = 0
  echo "comparator made no decision"
  let t_dec = 1
end
let f_nb = 1 / (2 * t_dec)
set f_nbv = $&f_nb
let t_dec_ps = t_dec * 1e12
echo "comparator decision time $&t_dec_ps ps, noise bandwidth $f_nbv Hz"

let n = length(v(topp)) - 1
let gp_tr = v(gbp)[n]
let gn_tr = v(gbn)[n]
let tp_tr = v(topp)[n]
let tn_tr = v(topn)[n]
set trkplot = $curplot

* part 1: stage-1 sampling in the tracking state
alter vtop1 dc = $vddv
alter vtrk1 dc = $vddv
alter vamp dc = 0
let gp_tie = gp_tr
let gn_tie = gn_tr
let gp_prev = 0
let gn_prev = 0
let gp_missprev = 0
let gn_missprev = 0
let k = 0
repeat 8
  alter vtgp dc = gp_tie
  alter vtgn dc = gn_tie
  op
  let gp_op = v(gbp)
  let gn_op = v(gbn)
  let tp_op = v(topp)
  let tn_op = v(topn)
  set opplot = $curplot
  setplot $trkplot
  let gp_miss = {$opplot}.gp_op - gp_tr
  let gn_miss = {$opplot}.gn_op - gn_tr
  let gp_step = -gp_miss
  let gn_step = -gn_miss
  if k > 0 and abs(gp_miss - gp_missprev) > 1e-9
    let gp_step = -gp_miss * (gp_tie - gp_prev) / (gp_miss - gp_missprev)
  end
  if k > 0 and abs(gn_miss - gn_missprev) > 1e-9
    let gn_step = -gn_miss * (gn_tie - gn_prev) / (gn_miss - gn_missprev)
  end
  let gp_prev = gp_tie
  let gn_prev = gn_tie
  let gp_missprev = gp_miss
  let gn_missprev = gn_miss
  let gp_tie = gp_tie + gp_step
  let gn_tie = gn_tie + gn_step
  let k = k + 1
end
alter vtgp dc = gp_tie
alter vtgn dc = gn_tie
op
let gp_op = v(gbp)
let gn_op = v(gbn)
let tp_op = v(topp)
let tn_op = v(topn)
set opplot = $curplot
setplot $trkplot
let dgp = abs({$opplot}.gp_op - gp_tr)
let dgn = abs({$opplot}.gn_op - gn_tr)
let dtp = abs({$opplot}.tp_op - tp_tr)
let dtn = abs({$opplot}.tn_op - tn_tr)
let worst1 = max(max(dgp, dgn), max(dtp, dtn))
echo "tracking operating point against transient: worst node off by $&worst1 V"
if worst1 > 3m
  set ok = 0
end
noise v(topp, topn) vin dec 10 1k 100g
let n_top1 = onoise_total
echo "stage-1 top-plate noise $&n_top1 V rms"

* gains and the held amplify state
setplot $trkplot
save vdd topp topn outp outn top2p top2n cmfb
tran 0.1n 800n
set ampplot = $curplot
let top1d = v(topp) - v(topn)
let outd = v(outp) - v(outn)
let outc = (v(outp) + v(outn)) / 2
let top2d = v(top2p) - v(top2n)
let sumc = (v(topp) + v(topn)) / 2
let cm = v(cmfb)
let o_p = v(outp)
let o_n = v(outn)
let s_p = v(topp)
let s_n = v(topn)
let t2p = v(top2p)
let t2n = v(top2n)
linearize top1d outd outc top2d sumc cm o_p o_n s_p s_n t2p t2n
set linplot = $curplot

* sampling gains from the conversions at 10 ns (0 V) and 210 ns (100 mV)
let gain1 = abs(top1d[2950] - top1d[950]) / 0.1
let gain2 = abs(top2d[4600] - top2d[2600]) / abs(outd[3999] - outd[1999])
echo "sampling gains: stage 1 $&gain1, stage 2 $&gain2"
if gain1 < 0.5 or gain1 > 1 or gain2 < 0.5 or gain2 > 1
  set ok = 0
end

* part 2 and 3: amplify with stage 2 tracking
let last = length(outd) - 1
let outd_tr = outd[last]
let outc_tr = outc[last]
let sumc_tr = sumc[last]
let cm_tr = cm[last]
let sp_tr = s_p[last]
let sn_tr = s_n[last]
let op_tr = o_p[last]
let on_tr = o_n[last]
let t2p_tr = t2p[last]
let t2n_tr = t2n[last]
alter vtop1 dc = 0
alter vtrk1 dc = 0
alter vamp dc = $vddv
let d_tie = sp_tr - sn_tr
let c_tie = sumc_tr
let m_tie = cm_tr
let d_prev = 0
let m_prev = 0
let d_missprev = 0
let m_missprev = 0
let k = 0
repeat 10
  alter vttp dc = c_tie + d_tie / 2
  alter vttn dc = c_tie - d_tie / 2
  alter vtcm dc = m_tie
  op
  let od_op = v(outp) - v(outn)
  let oc_op = (v(outp) + v(outn)) / 2
  let sc_op = (v(topp) + v(topn)) / 2
  set opplot = $curplot
  setplot $linplot
  let d_miss = {$opplot}.od_op - outd_tr
  let m_miss = {$opplot}.oc_op - outc_tr
  let c_miss = {$opplot}.sc_op - sumc_tr
  let d_step = -d_miss / 2000
  let m_step = -m_miss / 2000
  if k > 0 and abs(d_miss - d_missprev) > 1e-9
    let d_step = -d_miss * (d_tie - d_prev) / (d_miss - d_missprev)
  end
  if k > 0 and abs(m_miss - m_missprev) > 1e-9
    let m_step = -m_miss * (m_tie - m_prev) / (m_miss - m_missprev)
  end
  let d_prev = d_tie
  let m_prev = m_tie
  let d_missprev = d_miss
  let m_missprev = m_miss
  let d_tie = d_tie + d_step
  let m_tie = m_tie + m_step
  let c_tie = c_tie - c_miss
  let k = k + 1
end
alter vttp dc = c_tie + d_tie / 2
alter vttn dc = c_tie - d_tie / 2
alter vtcm dc = m_tie
op
let op_op = v(outp)
let on_op = v(outn)
let sp_op = v(topp)
let sn_op = v(topn)
let cm_op = v(cmfb)
let t2p_op = v(top2p)
let t2n_op = v(top2n)
set opplot = $curplot
setplot $linplot
let miss = abs({$opplot}.op_op - op_tr)
let miss = max(miss, abs({$opplot}.on_op - on_tr))
let miss = max(miss, abs({$opplot}.sp_op - sp_tr))
let miss = max(miss, abs({$opplot}.sn_op - sn_tr))
let miss = max(miss, abs({$opplot}.cm_op - cm_tr))
let miss = max(miss, abs({$opplot}.t2p_op - t2p_tr))
let miss = max(miss, abs({$opplot}.t2n_op - t2n_tr))
let worst2 = miss
echo "amplify operating point against transient: worst node off by $&worst2 V"
if worst2 > 3m
  set ok = 0
end
noise v(outp, outn) vin dec 10 1k 100g
let n_out = onoise_total
noise v(top2p, top2n) vin dec 10 1k 100g
let n_top2 = onoise_total
echo "residue amplifier output noise $&n_out V rms, stage-2 top-plate noise $&n_top2 V rms"

* bias resistor noise
noise v(vbn) vin dec 1 1k 1meg 1
print all

.endc
.end
