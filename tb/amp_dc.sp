mikshape residue amplifier dc gain through the first-stage array

* supplies and references
* The references sit 0.35 V either side of VCM, so one unit pair switched by its own
* reference switches steps the residue by exactly 0.35 V.
VDD vdd 0 {vdd}
VREFP vrefp_src 0 1.25
VREFN vrefn_src 0 0.55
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

* amplify control, 100 ns reset then 100 ns amplify
VAMP amp 0 pulse(0 {vdd} 100n 0.2n 0.2n 99.8n 200n)

* top plates released 15 ns before amplify and closed 2 ns after it ends
VTOP top 0 pulse({vdd} 0 85n 0.2n 0.2n 117n 200n)

* residue steps by unit pairs, switched after the top plates are released and returned after
* they are closed again
* output targets per cycle: -0.7 -0.7 -0.35 0 0.35 0.7 (the first cycle warms the CMFB)
VUP0 up0 0 pwl(0 0 290n 0 290.2n {vdd} 405n {vdd} 405.2n 0 490n 0 490.2n {vdd} 605n {vdd} 605.2n 0
+ 690n 0 690.2n {vdd} 805n {vdd} 805.2n 0)
VUP1 up1 0 pwl(0 0 290n 0 290.2n {vdd} 405n {vdd} 405.2n 0 490n 0 490.2n {vdd} 605n {vdd} 605.2n 0)
VDN0 dn0 0 pwl(0 0 1090n 0 1090.2n {vdd} 1205n {vdd} 1205.2n 0 1290n 0 1290.2n {vdd} 1405n {vdd} 1405.2n 0)
VDN1 dn1 0 pwl(0 0 1290n 0 1290.2n {vdd} 1405n {vdd} 1405.2n 0)

.control
set num_threads=1
save v(outp) v(outn) v(topp) v(topn)
tran 0.1n 1400n

* sample each settled step at the end of amplify, without meas to keep the log free of figure lines
* The amplifier input is INP - INN, which is topn - topp.
let vout = v(outp) - v(outn)
let vsum = v(topn) - v(topp)
let vocm = (v(outp) + v(outn)) / 2
linearize vout vsum vocm
let out = vector(5)
let sum = vector(5)
let cm = vector(5)
let k = 0
foreach n 5900 7900 9900 11900 13900
  let out[k] = vout[$n]
  let sum[k] = vsum[$n]
  let cm[k] = vocm[$n]
  let k = k + 1
end

* least incremental gain and worst common mode
let ok = 1
let gmin = 1e30
let cmworst = 0.9
let j = 0
repeat 5
  if abs(out[j]) > 1e8 or abs(sum[j]) > 1e8 or abs(cm[j]) > 1e8
    let ok = 0
  end
  if abs(cm[j] - 0.9) > abs(cmworst - 0.9)
    let cmworst = cm[j]
  end
  let j = j + 1
end
let j = 0
repeat 4
  let dsum = sum[j+1] - sum[j]
  let dout = out[j+1] - out[j]
  if dout < 0.3 or dsum <= 0
    let ok = 0
  else
    let g = dout / dsum
    if g < gmin
      let gmin = g
    end
  end
  let j = j + 1
end
let out0 = out[0]
let out4 = out[4]
echo "settled outputs from $&out0 V to $&out4 V"
if ok > 0
  let gdb = 20 * log10(gmin)
  echo "gain_min_db = $&gdb"
  echo "output_cm_v = $&cmworst"
end
.endc
.end
