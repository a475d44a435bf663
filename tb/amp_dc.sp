mikshape residue amplifier dc gain through the first-stage array

* supplies and references
* The references move in reset, while every unit rests on VCM, so that one or two unit pairs
* step the residue to each point of the sweep. A pair moves the residue by its reference
* offset from VCM.
VDD vdd 0 {vdd}
VREFP vrefp_src 0 pwl(0 1.275 2620n 1.275 2620.2n 1.225 3920n 1.225 3920.2n 0.95
+ 6520n 0.95 6520.2n 1.225 7820n 1.225 7820.2n 1.275)
VREFN vrefn_src 0 pwl(0 0.525 2620n 0.525 2620.2n 0.575 3920n 0.575 3920.2n 0.85
+ 6520n 0.85 6520.2n 0.575 7820n 0.575 7820.2n 0.525)
VCM vcm_src 0 0.9
RREFP vrefp_src vrefp 2
RREFN vrefn_src vrefn 2
RVCM vcm_src vcm 2

* bias and amplifier, inputs crossed as in the converter
XBIAS vdd 0 vbp vbpc vbnc vbn bias_gen
XAMP vdd 0 topn topp outp outn vcm vbp vbpc vbnc vbn amp cmfb residue_amp

* first-stage array with its drivers, sampling gates held off and TRK low
XD1 vdd 0 0 top amp up0 up1 0 0 0 0 0 dn0 dn1 0 0 0 0 0
+ trk_b trk_d top_b top_d amp_b amp_d
+ ub0 ub1 ub2 ub3 ub4 ub5 ub6 ud0 ud1 ud2 ud3 ud4 ud5 ud6
+ db0 db1 db2 db3 db4 db5 db6 dd0 dd1 dd2 dd3 dd4 dd5 dd6
+ cm0 cm1 cm2 cm3 cm4 cm5 cm6 cmb0 cmb1 cmb2 cmb3 cmb4 cmb5 cmb6 cdac1_drivers
XA1 vdd 0 vcm vcm 0 0 vrefp vrefn vcm topp topn outp outn
+ trk_b trk_d top_b top_d amp_b amp_d
+ ub0 ub1 ub2 ub3 ub4 ub5 ub6 ud0 ud1 ud2 ud3 ud4 ud5 ud6
+ db0 db1 db2 db3 db4 db5 db6 dd0 dd1 dd2 dd3 dd4 dd5 dd6
+ cm0 cm1 cm2 cm3 cm4 cm5 cm6 cmb0 cmb1 cmb2 cmb3 cmb4 cmb5 cmb6 cdac1_array

* stage-1 comparator on the summing nodes, clock held low as in amplify
XC1 vdd 0 topp topn 0 c1p c1n comparator
CWC1P c1p 0 10f
CWC1N c1n 0 10f

* stage-2 load, 1.1 pF per side
XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3

* amplify control, 100 ns reset then 1.2 us amplify
* The amplifier's AMP pin switches both its input pair and its CMFB, so the CMFB is held in its
* amplify state for the whole phase, as it is through the converter's 100 ns amplify. The CMFB
* node then floats on its capacitors, and any leak shows up in the gain drift below.
VAMP amp 0 pulse(0 {vdd} 100n 0.2n 0.2n 1199.8n 1300n)

* top plates released 15 ns before amplify and closed 2 ns after it ends
VTOP top 0 pulse({vdd} 0 85n 0.2n 0.2n 1217n 1300n)

* residue steps by unit pairs, switched after the top plates are released and returned after
* they are closed again
* output targets per phase: -0.75 -0.75 -0.65 -0.05 0.05 0.65 0.75 (the first warms the CMFB)
* Each later pair of phases straddles -0.7, 0 or +0.7 V, so its slope is the local one there.
VUP0 up0 0 pwl(0 0 90n 0 90.2n {vdd} 1305n {vdd} 1305.2n 0 1390n 0 1390.2n {vdd} 2605n {vdd} 2605.2n 0
+ 2690n 0 2690.2n {vdd} 3905n {vdd} 3905.2n 0 3990n 0 3990.2n {vdd} 5205n {vdd} 5205.2n 0)
VUP1 up1 0 pwl(0 0 90n 0 90.2n {vdd} 1305n {vdd} 1305.2n 0 1390n 0 1390.2n {vdd} 2605n {vdd} 2605.2n 0
+ 2690n 0 2690.2n {vdd} 3905n {vdd} 3905.2n 0)
VDN0 dn0 0 pwl(0 0 5290n 0 5290.2n {vdd} 6505n {vdd} 6505.2n 0 6590n 0 6590.2n {vdd} 7805n {vdd} 7805.2n 0
+ 7890n 0 7890.2n {vdd} 9105n {vdd} 9105.2n 0)
VDN1 dn1 0 pwl(0 0 6590n 0 6590.2n {vdd} 7805n {vdd} 7805.2n 0 7890n 0 7890.2n {vdd} 9105n {vdd} 9105.2n 0)

.control
set num_threads=1
save v(outp) v(outn) v(topp) v(topn)

* tighten the solver for microvolt summing nodes
* At a reltol of 1e-4 the floating summing nodes wander by about 1 uV through the long amplify,
* a sixth of the 7 uV that the middle slope spans, and the gain read there moves by 1.3 dB.
option reltol=1e-6 vntol=1e-9
tran 0.5n 8950n

* sample each phase 400 ns and 1 us into amplify, without meas to keep the log free of figure lines
* The amplifier input is INP - INN, which is topn - topp.
let vout = v(outp) - v(outn)
let vsum = v(topn) - v(topp)
let vocm = (v(outp) + v(outn)) / 2
linearize vout vsum vocm
let out_early = vector(6)
let sum_early = vector(6)
let out = vector(6)
let sum = vector(6)
let cm = vector(6)
let k = 0
foreach n 3600 6200 8800 11400 14000 16600
  let out_early[k] = vout[$n]
  let sum_early[k] = vsum[$n]
  let out[k] = vout[$n + 1200]
  let sum[k] = vsum[$n + 1200]
  let cm[k] = vocm[$n + 1200]
  let k = k + 1
end

* reject a failed run and find the worst common mode
* Every test is written to pass only on a finite value, because a comparison with NaN is false.
let good = 0
let cmworst = 0.9
let j = 0
repeat 6
  if abs(out[j]) < 10 and abs(sum[j]) < 10 and abs(out_early[j]) < 10 and abs(sum_early[j]) < 10
    if cm[j] > 0 and cm[j] < 10
      let good = good + 1
    end
  end
  if abs(cm[j] - 0.9) > abs(cmworst - 0.9)
    let cmworst = cm[j]
  end
  let sum_uv = sum[j] * 1e6
  let out_j = out[j]
  echo "point $&j: output $&out_j V, summing node $&sum_uv uV"
  let j = j + 1
end
let ok = 0
if good > 5
  let ok = 1
end

* local slopes at -0.7 V, 0 V and +0.7 V, at both reading times
* Each slope comes from a pair of points 0.1 V apart. The drift is the largest change of any
* slope between the two readings.
let gmin = 1e30
let gmin_early = 1e30
let drift = 0
let j = 0
repeat 3
  let dout = out[j+j+1] - out[j+j]
  let dsum = sum[j+j+1] - sum[j+j]
  let dout_early = out_early[j+j+1] - out_early[j+j]
  let dsum_early = sum_early[j+j+1] - sum_early[j+j]
  if dout > 0.05 and dsum > 0 and dout_early > 0.05 and dsum_early > 0
    let g = 20 * log10(dout / dsum)
    let g_early = 20 * log10(dout_early / dsum_early)
    let centre = (out[j+j+1] + out[j+j]) / 2
    echo "slope at $&centre V: $&g dB at 1 us, $&g_early dB at 400 ns"
    if g < gmin
      let gmin = g
    end
    if g_early < gmin_early
      let gmin_early = g_early
    end
    if abs(g - g_early) > drift
      let drift = abs(g - g_early)
    end
  else
    let ok = 0
  end
  let j = j + 1
end

* print the gain only once it has stopped moving
if ok > 0
  echo "gain_400ns_db = $&gmin_early"
  echo "gain_1us_db = $&gmin"
  echo "gain_drift_db = $&drift"
  if drift <= 0.5
    echo "gain_min_db = $&gmin"
  else
    echo "gain still moving between 400 ns and 1 us, so no dc gain is printed"
  end
  echo "output_cm_v = $&cmworst"
end
.endc
.end
