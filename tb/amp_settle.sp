mikshape residue settling with the first-stage array and the second-stage load

* Three conversions follow a start-up one: residues of +0.6 V, -0.6 V and +0.06 V at the
* amplifier output, each judged at the stage-2 sampling instant, 100 ns into amplify.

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

* input: 0, +0.775, -0.775 and +0.14 V differential through 100 ohm
VSP srcp 0 pwl(0 0.9 200n 0.9 200.1n 1.2875 400n 1.2875 400.1n 0.5125 600n 0.5125 600.1n 0.97 800n 0.97)
VSN srcn 0 pwl(0 0.9 200n 0.9 200.1n 0.5125 400n 0.5125 400.1n 1.2875 600n 1.2875 600.1n 0.83 800n 0.83)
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

* first-stage decisions: D1 = 6, then its mirror, then D1 = 4
VUP0 up0 0 pwl(0 0 265n 0 265.15n {vdd} 400n {vdd} 400.15n 0 485n 0 485.15n {vdd} 600n {vdd} 600.15n 0 665n 0 665.15n {vdd})
VUP1 up1 0 pwl(0 0 265n 0 265.15n {vdd} 400n {vdd} 400.15n 0 665n 0 665.15n {vdd})
VUP2 up2 0 pwl(0 0 265n 0 265.15n {vdd} 400n {vdd} 400.15n 0 665n 0 665.15n {vdd})
VUP3 up3 0 pwl(0 0 265n 0 265.15n {vdd} 400n {vdd} 400.15n 0 665n 0 665.15n {vdd})
VUP4 up4 0 pwl(0 0 275n 0 275.15n {vdd} 400n {vdd} 400.15n 0)
VUP5 up5 0 pwl(0 0 275n 0 275.15n {vdd} 400n {vdd} 400.15n 0)
VUP6 up6 0 0
VDN0 dn0 0 0
VDN1 dn1 0 pwl(0 0 475n 0 475.15n {vdd} 600n {vdd} 600.15n 0)
VDN2 dn2 0 pwl(0 0 475n 0 475.15n {vdd} 600n {vdd} 600.15n 0)
VDN3 dn3 0 pwl(0 0 465n 0 465.15n {vdd} 600n {vdd} 600.15n 0)
VDN4 dn4 0 pwl(0 0 465n 0 465.15n {vdd} 600n {vdd} 600.15n 0 685n 0 685.15n {vdd})
VDN5 dn5 0 pwl(0 0 465n 0 465.15n {vdd} 600n {vdd} 600.15n 0 675n 0 675.15n {vdd})
VDN6 dn6 0 pwl(0 0 285n 0 285.15n {vdd} 400n {vdd} 400.15n 0 465n 0 465.15n {vdd} 600n {vdd} 600.15n 0
+ 675n 0 675.15n {vdd})

.save v(x1.outp) v(x1.outn) v(vinp) v(vinn) v(vrefp) v(vrefn)
.control
set num_threads=1
tran 0.1n 800n

* settled outputs at each stage-2 sampling instant
let vod = v(x1.outp) - v(x1.outn)
let vid = v(vinp) - v(vinn)
let vref = v(vrefp) - v(vrefn)
meas tran out_a find vod at=390n
meas tran out_b find vod at=590n
meas tran out_c find vod at=790n
meas tran in_a find vid at=249n
meas tran in_b find vid at=449n
meas tran in_c find vid at=649n
meas tran ref_a find vref at=389n
meas tran ref_b find vref at=589n
meas tran ref_c find vref at=789n

* ideal residue 4 (vin - DAC), the DAC in eighths of the reference span
let err_a = abs(out_a - 4 * (in_a - 5 / 8 * ref_a))
let err_b = abs(out_b - 4 * (in_b + 5 / 8 * ref_b))
let err_c = abs(out_c - 4 * (in_c - 1 / 8 * ref_c))
let full = abs(4 * (in_a - 5 / 8 * ref_a))
let worst = err_a
if err_b > worst
  let worst = err_b
end
if err_c > worst
  let worst = err_c
end
let worst = 100 * worst / full
echo "residue_a_v = $&out_a"
echo "residue_b_v = $&out_b"
echo "residue_c_v = $&out_c"
echo "settling_error_pct = $&worst"
.endc
.end
