mikshape bias generator start-up

* supply and references, ramped together over 1 us
VDD vdd 0 pwl(0 0 1u {vdd})
VREFP vrefp_src 0 pwl(0 0 1u 1.4)
VREFN vrefn_src 0 pwl(0 0 1u 0.4)
VCM vcm_src 0 pwl(0 0 1u 0.9)
RREFP vrefp_src vrefp 2
RREFN vrefn_src vrefn 2
RVCM vcm_src vcm 2

* bias generator
XBIAS vdd 0 vbp vbpc vbnc vbn bias_gen

* residue amplifier in reset on the bias lines, inputs on VCM through the top-plate switches
* The array is held with its top plates on VCM and every bottom plate on VCM (TRK low, no
* decision), and the sampling gates are held off.
XAMP vdd 0 topn topp outp outn vcm vbp vbpc vbnc vbn 0 cmfb residue_amp
XD1 vdd 0 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ trk_b trk_d top_b top_d amp_b amp_d
+ ub0 ub1 ub2 ub3 ub4 ub5 ub6 ud0 ud1 ud2 ud3 ud4 ud5 ud6
+ db0 db1 db2 db3 db4 db5 db6 dd0 dd1 dd2 dd3 dd4 dd5 dd6
+ cm0 cm1 cm2 cm3 cm4 cm5 cm6 cmb0 cmb1 cmb2 cmb3 cmb4 cmb5 cmb6 cdac1_drivers
XA1 vdd 0 vcm vcm 0 0 vrefp vrefn vcm topp topn outp outn
+ trk_b trk_d top_b top_d amp_b amp_d
+ ub0 ub1 ub2 ub3 ub4 ub5 ub6 ud0 ud1 ud2 ud3 ud4 ud5 ud6
+ db0 db1 db2 db3 db4 db5 db6 dd0 dd1 dd2 dd3 dd4 dd5 dd6
+ cm0 cm1 cm2 cm3 cm4 cm5 cm6 cmb0 cmb1 cmb2 cmb3 cmb4 cmb5 cmb6 cdac1_array
CWOUTP outp 0 60f
CWOUTN outn 0 60f

* copy of the degeneration resistor, read at the run's corner
VRCOPY rcopy 0 0.055
XRCOPY rcopy 0 0 sky130_fd_pr__res_high_po w=1 l=34

* thermal voltage at the run temperature
BTHERMAL thermal 0 v = 8.617333e-5 * (temper + 273.15)

.control
set num_threads=1
save @m.xbias.xmn2.msky130_fd_pr__nfet_01v8[id] i(vrcopy) v(thermal)
tran 2n 10u

let icore = @m.xbias.xmn2.msky130_fd_pr__nfet_01v8[id]
let ircopy = -i(vrcopy)
let vt = v(thermal)
linearize icore ircopy vt
let n = length(icore)
let ifinal = icore[n-1]

* designed core current
* A constant-gm core with K = 4 is designed for n ln(K) kT/q across its resistor, with
* n = 1.4 from the subthreshold slope of nfet_01v8. R is the copy above, so the value follows
* the corner: 4.4 uA at tt. The core sits in moderate inversion and runs about 10 % above it.
let rdeg = 0.055 / ircopy[n-1]
let idesign = 1.4 * ln(4) * vt[n-1] / rdeg
let ratio = ifinal / idesign

* find the last upward crossing of 90 % of the final current
let level = 0.9 * ifinal
let tlast = -1
let j = n - 1
repeat $&n
  if j > 0
    if icore[j] >= level and icore[j-1] < level and tlast < 0
      let tlast = time[j]
    end
  end
  let j = j - 1
end

* report only a core that runs within 25 % of its designed current
if ratio >= 0.75 and ratio <= 1.25 and tlast >= 0
  let startup = tlast - 1e-6
  if startup < 0
    let startup = 0
  end
  let startup = startup * 1e6
  echo "startup_us = $&startup"
end
let tlastus = tlast * 1e6
echo "final core current $&ifinal A against $&idesign A designed, ratio $&ratio (window 0.75 to 1.25), last 90 % crossing at $&tlastus us"
.endc
.end
