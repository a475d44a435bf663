mikshape residue settling with the first-stage array and the second-stage load

* Five conversions follow a start-up one: residues of +0.6 V, -0.6 V, +0.06 V, +0.7 V and
* -0.7 V at the amplifier output, each judged at the stage-2 sampling instant, 100 ns into
* amplify. The last two are the largest that the redundancy allows, with the input 50 mV past
* the decision threshold.

.include $ROOT/spice/mikshape_core.sp

X1 vdd 0 vinp vinn vrefp vrefn vcm
+ trk1 top1 amp up0 up1 up2 up3 up4 up5 up6 dn0 dn1 dn2 dn3 dn4 dn5 dn6
+ clkc1 c1p c1n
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

* input: 0, +0.775, -0.775, +0.14, +0.8 and -0.8 V differential through 100 ohm
VSP srcp 0 pwl(0 0.9 200n 0.9 200.1n 1.2875 400n 1.2875 400.1n 0.5125 600n 0.5125 600.1n 0.97 800n 0.97
+ 800.1n 1.3 1000n 1.3 1000.1n 0.5 1200n 0.5)
VSN srcn 0 pwl(0 0.9 200n 0.9 200.1n 0.5125 400n 0.5125 400.1n 1.2875 600n 1.2875 600.1n 0.83 800n 0.83
+ 800.1n 0.5 1000n 0.5 1000.1n 1.3 1200n 1.3)
RSP srcp vinp 100
RSN srcn vinn 100

* sequencing, one conversion every 200 ns with 150 ps edges
VTOP1 top1 0 pulse(0 {vdd} 0 150p 150p 49.85n 200n)
VTRK1 trk1 0 pulse(0 {vdd} 0 150p 150p 54.85n 200n)
VCLKC1 clkc1 0 pwl(0 0 60n 0 60.15n {vdd} 65n {vdd} 65.15n 0 70n 0 70.15n {vdd} 75n {vdd} 75.15n 0
+ 80n 0 80.15n {vdd} 85n {vdd} 85.15n 0 200n 0) r=0
VAMP amp 0 pulse(0 {vdd} 90n 150p 150p 104.85n 200n)
VTOP2 top2 0 pulse(0 {vdd} 80n 150p 150p 109.85n 200n)
VTRK2 trk2 0 pulse(0 {vdd} 90n 150p 150p 104.85n 200n)

* first-stage decisions: D1 = 6, then its mirror, then D1 = 4, then D1 = 6 and its mirror again
VUP0 up0 0 pwl(0 0 265n 0 265.15n {vdd} 400n {vdd} 400.15n 0 485n 0 485.15n {vdd} 600n {vdd} 600.15n 0
+ 665n 0 665.15n {vdd} 800n {vdd} 800.15n 0 865n 0 865.15n {vdd} 1000n {vdd} 1000.15n 0 1085n 0 1085.15n {vdd})
VUP1 up1 0 pwl(0 0 265n 0 265.15n {vdd} 400n {vdd} 400.15n 0 665n 0 665.15n {vdd} 800n {vdd} 800.15n 0
+ 865n 0 865.15n {vdd} 1000n {vdd} 1000.15n 0)
VUP2 up2 0 pwl(0 0 265n 0 265.15n {vdd} 400n {vdd} 400.15n 0 665n 0 665.15n {vdd} 800n {vdd} 800.15n 0
+ 865n 0 865.15n {vdd} 1000n {vdd} 1000.15n 0)
VUP3 up3 0 pwl(0 0 265n 0 265.15n {vdd} 400n {vdd} 400.15n 0 665n 0 665.15n {vdd} 800n {vdd} 800.15n 0
+ 865n 0 865.15n {vdd} 1000n {vdd} 1000.15n 0)
VUP4 up4 0 pwl(0 0 275n 0 275.15n {vdd} 400n {vdd} 400.15n 0 875n 0 875.15n {vdd} 1000n {vdd} 1000.15n 0)
VUP5 up5 0 pwl(0 0 275n 0 275.15n {vdd} 400n {vdd} 400.15n 0 875n 0 875.15n {vdd} 1000n {vdd} 1000.15n 0)
VUP6 up6 0 0
VDN0 dn0 0 0
VDN1 dn1 0 pwl(0 0 475n 0 475.15n {vdd} 600n {vdd} 600.15n 0 1075n 0 1075.15n {vdd})
VDN2 dn2 0 pwl(0 0 475n 0 475.15n {vdd} 600n {vdd} 600.15n 0 1075n 0 1075.15n {vdd})
VDN3 dn3 0 pwl(0 0 465n 0 465.15n {vdd} 600n {vdd} 600.15n 0 1065n 0 1065.15n {vdd})
VDN4 dn4 0 pwl(0 0 465n 0 465.15n {vdd} 600n {vdd} 600.15n 0 685n 0 685.15n {vdd} 800n {vdd} 800.15n 0
+ 1065n 0 1065.15n {vdd})
VDN5 dn5 0 pwl(0 0 465n 0 465.15n {vdd} 600n {vdd} 600.15n 0 675n 0 675.15n {vdd} 800n {vdd} 800.15n 0
+ 1065n 0 1065.15n {vdd})
VDN6 dn6 0 pwl(0 0 285n 0 285.15n {vdd} 400n {vdd} 400.15n 0 465n 0 465.15n {vdd} 600n {vdd} 600.15n 0
+ 675n 0 675.15n {vdd} 800n {vdd} 800.15n 0 885n 0 885.15n {vdd} 1000n {vdd} 1000.15n 0 1065n 0 1065.15n {vdd})

.save v(x1.outp) v(x1.outn) v(vinp) v(vinn) v(vrefp) v(vrefn)
.control
set num_threads=1
tran 0.1n 1200n

* settled outputs at each stage-2 sampling instant
let vod = v(x1.outp) - v(x1.outn)
let vid = v(vinp) - v(vinn)
let vref = v(vrefp) - v(vrefn)
meas tran out_a find vod at=390n
meas tran out_b find vod at=590n
meas tran out_c find vod at=790n
meas tran out_d find vod at=990n
meas tran out_e find vod at=1190n
meas tran in_a find vid at=249n
meas tran in_b find vid at=449n
meas tran in_c find vid at=649n
meas tran in_d find vid at=849n
meas tran in_e find vid at=1049n
meas tran ref_a find vref at=389n
meas tran ref_b find vref at=589n
meas tran ref_c find vref at=789n
meas tran ref_d find vref at=989n
meas tran ref_e find vref at=1189n

* ideal residue 4 (vin - DAC), the DAC in eighths of the reference span
let ideal_a = 4 * (in_a - 5 / 8 * ref_a)
let ideal_b = 4 * (in_b + 5 / 8 * ref_b)
let ideal_c = 4 * (in_c - 1 / 8 * ref_c)
let ideal_d = 4 * (in_d - 5 / 8 * ref_d)
let ideal_e = 4 * (in_e + 5 / 8 * ref_e)

* worst error over every residue
* Every error is taken in percent of the +0.6 V residue, so each residue is held to the same
* absolute error at stage 2.
let err_a = abs(out_a - ideal_a)
let err_b = abs(out_b - ideal_b)
let err_c = abs(out_c - ideal_c)
let err_d = abs(out_d - ideal_d)
let err_e = abs(out_e - ideal_e)
compose errors values $&err_a $&err_b $&err_c $&err_d $&err_e
let worst = 100 * vecmax(errors) / abs(ideal_a)
echo "residue_a_v = $&out_a"
echo "ideal_a_v = $&ideal_a"
echo "residue_b_v = $&out_b"
echo "ideal_b_v = $&ideal_b"
echo "residue_c_v = $&out_c"
echo "ideal_c_v = $&ideal_c"
echo "residue_d_v = $&out_d"
echo "ideal_d_v = $&ideal_d"
echo "residue_e_v = $&out_e"
echo "ideal_e_v = $&ideal_e"
echo "settling_error_pct = $&worst"
.endc
.end
