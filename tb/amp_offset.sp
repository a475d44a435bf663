mikshape residue amplifier input offset in its feedback network

* supplies and references
VDD vdd 0 {vdd}
VREFP vrefp_src 0 1.4
VREFN vrefn_src 0 0.4
VCM vcm_src 0 0.9
RREFP vrefp_src vrefp 2
RREFN vrefn_src vrefn 2
RVCM vcm_src vcm 2

* bias and amplifier, inputs crossed as in the converter
XBIAS vdd 0 vbp vbpc vbnc vbn bias_gen
XAMP vdd 0 ainp ainn outp outn vcm vbp vbpc vbnc vbn amp cmfb residue_amp

* known input offset, 0 in the first two cycles and 4 mV in the third
VOSP ainp topn pwl(0 0 450n 0 450.2n 2m)
VOSN ainn topp pwl(0 0 450n 0 450.2n -2m)

* first-stage array with its drivers, sampling gates held off and TRK low
XD1 vdd 0 0 top amp 0 0 0 0 0 0 0 0 0 0 0 0 0 0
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

.control
set num_threads=1
save v(outp) v(outn)
tran 0.1n 600n

* output at zero residue, after a first cycle that warms the CMFB
let vout = v(outp) - v(outn)
linearize vout
let zero = vout[3900]
let step = vout[5900]

* noise gain from the known offset in the third cycle
* The offset source sits between each summing node and the amplifier's input pin, so the figure
* is referred to the pins. The gate charge that the input pair's own offset moves in amplify
* therefore counts as offset.
let ok = 1
if abs(zero) > 0.5 or abs(step) > 1
  let ok = 0
else
  let gain = abs(step - zero) / 4e-3
  if gain < 3 or gain > 20
    let ok = 0
  end
end

* offset referred to the amplifier input, positive when OUTP sits high
if ok > 0
  let offset = 1000 * zero / gain
  echo "noise gain $&gain, output at zero residue $&zero V"
  echo "offset_mv = $&offset"
end
.endc
.end
