cdac1_array step test: each unit's top-plate step against the mean of its side

* Both top plates are sampled at VCM with every bottom plate on VCM; then, one unit at a
* time, a bottom plate is taken from VCM to VREFP and to VREFN through its own switches and
* the swing of the floating top plate is measured. Unit 7 has no reference switches and shares
* its input switch gate with the others, so all eight units are stepped together through their
* input switches by 1/8 of that swing. Cf is stepped through its amplify switches by half of it.
* The other half's bottom plates rest on VIN meanwhile, since the CM lines are shared.

X1 vdd 0 vinp vinn gbp gbn vrefp vrefn vcm topp topn outp outn trk_b trk_d top_b top_d amp_b amp_d
+ ub0 ub1 ub2 ub3 ub4 ub5 ub6 ud0 ud1 ud2 ud3 ud4 ud5 ud6
+ db0 db1 db2 db3 db4 db5 db6 dd0 dd1 dd2 dd3 dd4 dd5 dd6
+ cm0 cm1 cm2 cm3 cm4 cm5 cm6 cmb0 cmb1 cmb2 cmb3 cmb4 cmb5 cmb6
+ cdac1_array

* supplies and references
VDD vdd 0 {vdd}
VREFP vrefp_s 0 1.4
VREFN vrefn_s 0 0.4
VCM vcm_s 0 0.9
RREFP vrefp_s vrefp 2
RREFN vrefn_s vrefn 2
RVCM vcm_s vcm 2

* top plates sampled until 10 ns
VSTOPD top_d_s 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
RSTOPD top_d_s top_d 500
VSTOPB top_b_s 0 pwl(0 0 10n 0 10.1n {vdd})
RSTOPB top_b_s top_b 500

* input switches, driven VDD above the input as sample_boost drives them; the half not under
* test rests on VIN, and the other closes for its VIN step
VSGBP gbp_s 0 pwl(0 0 160n 0 160.1n {vdd + 0.9} 179.5n {vdd + 0.9} 179.6n 0 202n 0 202.1n {vdd + 0.9})
RSGBP gbp_s gbp 500
VSGBN gbn_s 0 pwl(0 0 12n 0 12.1n {vdd + 0.9} 204n {vdd + 0.9} 204.1n 0 350n 0 350.1n {vdd + 0.9} 369.5n {vdd + 0.9} 369.6n 0)
RSGBN gbn_s gbn 500
VSINP vinp_s 0 pwl(0 0.9 163n 0.9 163.1n 0.9625 170n 0.9625 170.1n 0.8375 178n 0.8375 178.1n 0.9)
RSINP vinp_s vinp 100
VSINN vinn_s 0 pwl(0 0.9 353n 0.9 353.1n 0.9625 360n 0.9625 360.1n 0.8375 368n 0.8375 368.1n 0.9)
RSINN vinn_s vinn 100

* unit 7 leaves VCM for the VIN steps
VSTRKB trk_b_s 0 pwl(0 {vdd} 161n {vdd} 161.1n 0 179n 0 179.1n {vdd} 351n {vdd} 351.1n 0 369n 0 369.1n {vdd})
RSTRKB trk_b_s trk_b 500
VSTRKD trk_d_s 0 pwl(0 0 161n 0 161.1n {vdd} 179n {vdd} 179.1n 0 351n 0 351.1n {vdd} 369n {vdd} 369.1n 0)
RSTRKD trk_d_s trk_d 500

* feedback capacitors: amplify switches closed for their steps
VSAMPD amp_d_s 0 pwl(0 0 180n 0 180.1n {vdd} 198n {vdd} 198.1n 0 370n 0 370.1n {vdd} 388n {vdd} 388.1n 0)
RSAMPD amp_d_s amp_d 500
VSAMPB amp_b_s 0 pwl(0 {vdd} 180n {vdd} 180.1n 0 198n 0 198.1n {vdd} 370n {vdd} 370.1n 0 388n 0 388.1n {vdd})
RSAMPB amp_b_s amp_b 500
VSOUTP outp_s 0 pwl(0 0.9 182n 0.9 182.1n 1.15 189n 1.15 189.1n 0.65 197n 0.65 197.1n 0.9)
RSOUTP outp_s outp 100
VSOUTN outn_s 0 pwl(0 0.9 372n 0.9 372.1n 1.15 379n 1.15 379.1n 0.65 387n 0.65 387.1n 0.9)
RSOUTN outn_s outn 100

* pair j: positive unit j, then negative unit 6-j; VCM released for each step and for unit 7
VSCM0 cm0_s 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 38n 0 38.1n {vdd} 161n {vdd} 161.1n 0 179n 0 179.1n {vdd} 210n {vdd} 210.1n 0 228n 0 228.1n {vdd} 351n {vdd} 351.1n 0 369n 0 369.1n {vdd})
RSCM0 cm0_s cm0 500
VSCMB0 cmb0_s 0 pwl(0 0 20n 0 20.1n {vdd} 38n {vdd} 38.1n 0 161n 0 161.1n {vdd} 179n {vdd} 179.1n 0 210n 0 210.1n {vdd} 228n {vdd} 228.1n 0 351n 0 351.1n {vdd} 369n {vdd} 369.1n 0)
RSCMB0 cmb0_s cmb0 500
VSUB0 ub0_s 0 pwl(0 {vdd} 22n {vdd} 22.1n 0 28n 0 28.1n {vdd})
RSUB0 ub0_s ub0 500
VSDD0 dd0_s 0 pwl(0 0 30n 0 30.1n {vdd} 36n {vdd} 36.1n 0)
RSDD0 dd0_s dd0 500
VSDB0 db0_s 0 pwl(0 {vdd} 212n {vdd} 212.1n 0 218n 0 218.1n {vdd})
RSDB0 db0_s db0 500
VSUD0 ud0_s 0 pwl(0 0 220n 0 220.1n {vdd} 226n {vdd} 226.1n 0)
RSUD0 ud0_s ud0 500
VSCM1 cm1_s 0 pwl(0 {vdd} 40n {vdd} 40.1n 0 58n 0 58.1n {vdd} 161n {vdd} 161.1n 0 179n 0 179.1n {vdd} 230n {vdd} 230.1n 0 248n 0 248.1n {vdd} 351n {vdd} 351.1n 0 369n 0 369.1n {vdd})
RSCM1 cm1_s cm1 500
VSCMB1 cmb1_s 0 pwl(0 0 40n 0 40.1n {vdd} 58n {vdd} 58.1n 0 161n 0 161.1n {vdd} 179n {vdd} 179.1n 0 230n 0 230.1n {vdd} 248n {vdd} 248.1n 0 351n 0 351.1n {vdd} 369n {vdd} 369.1n 0)
RSCMB1 cmb1_s cmb1 500
VSUB1 ub1_s 0 pwl(0 {vdd} 42n {vdd} 42.1n 0 48n 0 48.1n {vdd})
RSUB1 ub1_s ub1 500
VSDD1 dd1_s 0 pwl(0 0 50n 0 50.1n {vdd} 56n {vdd} 56.1n 0)
RSDD1 dd1_s dd1 500
VSDB1 db1_s 0 pwl(0 {vdd} 232n {vdd} 232.1n 0 238n 0 238.1n {vdd})
RSDB1 db1_s db1 500
VSUD1 ud1_s 0 pwl(0 0 240n 0 240.1n {vdd} 246n {vdd} 246.1n 0)
RSUD1 ud1_s ud1 500
VSCM2 cm2_s 0 pwl(0 {vdd} 60n {vdd} 60.1n 0 78n 0 78.1n {vdd} 161n {vdd} 161.1n 0 179n 0 179.1n {vdd} 250n {vdd} 250.1n 0 268n 0 268.1n {vdd} 351n {vdd} 351.1n 0 369n 0 369.1n {vdd})
RSCM2 cm2_s cm2 500
VSCMB2 cmb2_s 0 pwl(0 0 60n 0 60.1n {vdd} 78n {vdd} 78.1n 0 161n 0 161.1n {vdd} 179n {vdd} 179.1n 0 250n 0 250.1n {vdd} 268n {vdd} 268.1n 0 351n 0 351.1n {vdd} 369n {vdd} 369.1n 0)
RSCMB2 cmb2_s cmb2 500
VSUB2 ub2_s 0 pwl(0 {vdd} 62n {vdd} 62.1n 0 68n 0 68.1n {vdd})
RSUB2 ub2_s ub2 500
VSDD2 dd2_s 0 pwl(0 0 70n 0 70.1n {vdd} 76n {vdd} 76.1n 0)
RSDD2 dd2_s dd2 500
VSDB2 db2_s 0 pwl(0 {vdd} 252n {vdd} 252.1n 0 258n 0 258.1n {vdd})
RSDB2 db2_s db2 500
VSUD2 ud2_s 0 pwl(0 0 260n 0 260.1n {vdd} 266n {vdd} 266.1n 0)
RSUD2 ud2_s ud2 500
VSCM3 cm3_s 0 pwl(0 {vdd} 80n {vdd} 80.1n 0 98n 0 98.1n {vdd} 161n {vdd} 161.1n 0 179n 0 179.1n {vdd} 270n {vdd} 270.1n 0 288n 0 288.1n {vdd} 351n {vdd} 351.1n 0 369n 0 369.1n {vdd})
RSCM3 cm3_s cm3 500
VSCMB3 cmb3_s 0 pwl(0 0 80n 0 80.1n {vdd} 98n {vdd} 98.1n 0 161n 0 161.1n {vdd} 179n {vdd} 179.1n 0 270n 0 270.1n {vdd} 288n {vdd} 288.1n 0 351n 0 351.1n {vdd} 369n {vdd} 369.1n 0)
RSCMB3 cmb3_s cmb3 500
VSUB3 ub3_s 0 pwl(0 {vdd} 82n {vdd} 82.1n 0 88n 0 88.1n {vdd})
RSUB3 ub3_s ub3 500
VSDD3 dd3_s 0 pwl(0 0 90n 0 90.1n {vdd} 96n {vdd} 96.1n 0)
RSDD3 dd3_s dd3 500
VSDB3 db3_s 0 pwl(0 {vdd} 272n {vdd} 272.1n 0 278n 0 278.1n {vdd})
RSDB3 db3_s db3 500
VSUD3 ud3_s 0 pwl(0 0 280n 0 280.1n {vdd} 286n {vdd} 286.1n 0)
RSUD3 ud3_s ud3 500
VSCM4 cm4_s 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 118n 0 118.1n {vdd} 161n {vdd} 161.1n 0 179n 0 179.1n {vdd} 290n {vdd} 290.1n 0 308n 0 308.1n {vdd} 351n {vdd} 351.1n 0 369n 0 369.1n {vdd})
RSCM4 cm4_s cm4 500
VSCMB4 cmb4_s 0 pwl(0 0 100n 0 100.1n {vdd} 118n {vdd} 118.1n 0 161n 0 161.1n {vdd} 179n {vdd} 179.1n 0 290n 0 290.1n {vdd} 308n {vdd} 308.1n 0 351n 0 351.1n {vdd} 369n {vdd} 369.1n 0)
RSCMB4 cmb4_s cmb4 500
VSUB4 ub4_s 0 pwl(0 {vdd} 102n {vdd} 102.1n 0 108n 0 108.1n {vdd})
RSUB4 ub4_s ub4 500
VSDD4 dd4_s 0 pwl(0 0 110n 0 110.1n {vdd} 116n {vdd} 116.1n 0)
RSDD4 dd4_s dd4 500
VSDB4 db4_s 0 pwl(0 {vdd} 292n {vdd} 292.1n 0 298n 0 298.1n {vdd})
RSDB4 db4_s db4 500
VSUD4 ud4_s 0 pwl(0 0 300n 0 300.1n {vdd} 306n {vdd} 306.1n 0)
RSUD4 ud4_s ud4 500
VSCM5 cm5_s 0 pwl(0 {vdd} 120n {vdd} 120.1n 0 138n 0 138.1n {vdd} 161n {vdd} 161.1n 0 179n 0 179.1n {vdd} 310n {vdd} 310.1n 0 328n 0 328.1n {vdd} 351n {vdd} 351.1n 0 369n 0 369.1n {vdd})
RSCM5 cm5_s cm5 500
VSCMB5 cmb5_s 0 pwl(0 0 120n 0 120.1n {vdd} 138n {vdd} 138.1n 0 161n 0 161.1n {vdd} 179n {vdd} 179.1n 0 310n 0 310.1n {vdd} 328n {vdd} 328.1n 0 351n 0 351.1n {vdd} 369n {vdd} 369.1n 0)
RSCMB5 cmb5_s cmb5 500
VSUB5 ub5_s 0 pwl(0 {vdd} 122n {vdd} 122.1n 0 128n 0 128.1n {vdd})
RSUB5 ub5_s ub5 500
VSDD5 dd5_s 0 pwl(0 0 130n 0 130.1n {vdd} 136n {vdd} 136.1n 0)
RSDD5 dd5_s dd5 500
VSDB5 db5_s 0 pwl(0 {vdd} 312n {vdd} 312.1n 0 318n 0 318.1n {vdd})
RSDB5 db5_s db5 500
VSUD5 ud5_s 0 pwl(0 0 320n 0 320.1n {vdd} 326n {vdd} 326.1n 0)
RSUD5 ud5_s ud5 500
VSCM6 cm6_s 0 pwl(0 {vdd} 140n {vdd} 140.1n 0 158n 0 158.1n {vdd} 161n {vdd} 161.1n 0 179n 0 179.1n {vdd} 330n {vdd} 330.1n 0 348n 0 348.1n {vdd} 351n {vdd} 351.1n 0 369n 0 369.1n {vdd})
RSCM6 cm6_s cm6 500
VSCMB6 cmb6_s 0 pwl(0 0 140n 0 140.1n {vdd} 158n {vdd} 158.1n 0 161n 0 161.1n {vdd} 179n {vdd} 179.1n 0 330n 0 330.1n {vdd} 348n {vdd} 348.1n 0 351n 0 351.1n {vdd} 369n {vdd} 369.1n 0)
RSCMB6 cmb6_s cmb6 500
VSUB6 ub6_s 0 pwl(0 {vdd} 142n {vdd} 142.1n 0 148n 0 148.1n {vdd})
RSUB6 ub6_s ub6 500
VSDD6 dd6_s 0 pwl(0 0 150n 0 150.1n {vdd} 156n {vdd} 156.1n 0)
RSDD6 dd6_s dd6 500
VSDB6 db6_s 0 pwl(0 {vdd} 332n {vdd} 332.1n 0 338n 0 338.1n {vdd})
RSDB6 db6_s db6 500
VSUD6 ud6_s 0 pwl(0 0 340n 0 340.1n {vdd} 346n {vdd} 346.1n 0)
RSUD6 ud6_s ud6 500

.save v(topp) v(topn)

.control
set num_threads=1
tran 20p 392n
linearize v(topp) v(topn)

* swings of both top plates between the VREFP and VREFN states, unit by unit, read from the
* waveforms on a 20 ps grid; the other top plate must not move
let ps = vector(7) * 0
let px = vector(7) * 0
let ns = vector(7) * 0
let nx = vector(7) * 0
let k = 0
while k < 7
  let up = 1375 + 1000 * k
  let dn = up + 400
  let ps[k] = v(topp)[up] - v(topp)[dn]
  let px[k] = abs(v(topn)[up] - v(topn)[dn])
  let up = 10875 + 1000 * k
  let dn = up + 400
  let ns[6 - k] = v(topn)[up] - v(topn)[dn]
  let nx[6 - k] = abs(v(topp)[up] - v(topp)[dn])
  let k = k + 1
end
let p_mean = mean(ps)
let n_mean = mean(ns)

* all eight units through their input switches, and Cf through its amplify switches
let p_vin = v(topp)[8475] - v(topp)[8875]
let p_vin_x = abs(v(topn)[8475] - v(topn)[8875])
let p_cf = v(topp)[9425] - v(topp)[9825]
let p_cf_x = abs(v(topn)[9425] - v(topn)[9825])
let n_vin = v(topn)[17975] - v(topn)[18375]
let n_vin_x = abs(v(topp)[17975] - v(topp)[18375])
let n_cf = v(topn)[18925] - v(topn)[19325]
let n_cf_x = abs(v(topp)[18925] - v(topp)[19325])

* deviations from the mean of the seven switched units, in percent; each figure starts at a
* failing 100 % and is replaced only when both means are positive
let worst = vector(7) * 0 + 100
let p_cf_dev = 100
let n_cf_dev = 100
let p_vin_dev = 100
let n_vin_dev = 100
if p_mean > 0
  if n_mean > 0
    let p_dev = 100 * (ps - p_mean) / p_mean
    let n_dev = 100 * (ns - n_mean) / n_mean
    echo "positive units 0 to 6, % from their mean: $&p_dev"
    echo "negative units 0 to 6, % from their mean: $&n_dev"
    let p_vin_dev = 100 * (p_vin - p_mean) / p_mean
    let n_vin_dev = 100 * (n_vin - n_mean) / n_mean
    let p_cf_dev = 100 * (p_cf - p_mean) / p_mean
    let n_cf_dev = 100 * (n_cf - n_mean) / n_mean
    let cross = vector(6)
    let cross[0] = vecmax(px) / p_mean
    let cross[1] = vecmax(nx) / n_mean
    let cross[2] = p_vin_x / p_mean
    let cross[3] = n_vin_x / n_mean
    let cross[4] = p_cf_x / p_mean
    let cross[5] = n_cf_x / n_mean
    let worst[0] = vecmax(abs(p_dev))
    let worst[1] = vecmax(abs(n_dev))
    let worst[2] = abs(p_vin_dev)
    let worst[3] = abs(n_vin_dev)
    let worst[4] = abs(p_cf_dev)
    let worst[5] = abs(n_cf_dev)
    let worst[6] = 100 * vecmax(cross)
  end
end
let p_unit_dev_pct = worst[0]
let n_unit_dev_pct = worst[1]
let crosstalk_pct = worst[6]
let step_mv = 500 * (p_mean + n_mean)
let worst_dev_pct = vecmax(worst)
echo "p_unit_dev_pct = $&p_unit_dev_pct"
echo "n_unit_dev_pct = $&n_unit_dev_pct"
echo "p_vin_dev_pct = $&p_vin_dev"
echo "n_vin_dev_pct = $&n_vin_dev"
echo "p_cf_dev_pct = $&p_cf_dev"
echo "n_cf_dev_pct = $&n_cf_dev"
echo "crosstalk_pct = $&crosstalk_pct"
echo "step_mv = $&step_mv"
echo "worst_dev_pct = $&worst_dev_pct"
.endc
.end
