mikshape residue amplifier loop gain through the first-stage array

* supplies and references, 0.35 V either side of VCM as in amp_dc
VDD vdd 0 {vdd}
VREFP vrefp_src 0 1.25
VREFN vrefn_src 0 0.55
VCM vcm_src 0 0.9
RREFP vrefp_src vrefp 2
RREFN vrefn_src vrefn 2
RVCM vcm_src vcm 2

* bias and amplifier, inputs crossed as in the converter and broken for injection
XBIAS vdd 0 vbp vbpc vbnc vbn bias_gen
XAMP vdd 0 ainp ainn outp outn vcm vbp vbpc vbnc vbn amp cmfb residue_amp

* first-stage array with its drivers, sampling gates held off and TRK low
XD1 vdd 0 0 top amp 0 0 0 0 0 0 0 dn0 0 0 0 0 0 0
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

* amplify control, two 200 ns cycles and then a held amplify
* The last amplify is held for 1 us because CMFB still moves by about 15 uV after 100 ns, and the
* common-mode gain with CMFB tied is several thousand, so .op only matches a fully settled point.
* The dc values are the held state, which .op and .ac use.
VAMP amp 0 dc {vdd} pwl(0 0 100n 0 100.2n {vdd} 200n {vdd} 200.2n 0 300n 0 300.2n {vdd}
+ 400n {vdd} 400.2n 0 500n 0 500.2n {vdd})

* top plates released 15 ns before amplify and closed 2 ns after it ends
VTOP top 0 dc 0 pwl(0 {vdd} 85n {vdd} 85.2n 0 202n 0 202.2n {vdd} 285n {vdd} 285.2n 0 402n 0 402.2n {vdd}
+ 485n {vdd} 485.2n 0)

* one residue step of +0.35 V out in the second cycle, zero in the first and third
VDN0 dn0 0 dc 0 pwl(0 0 290n 0 290.2n {vdd} 405n {vdd} 405.2n 0)

* loop-break injection at the amplifier inputs, INP on topn and INN on topp
Vinjp ainp topn dc 0 ac 0
Vinjn ainn topp dc 0 ac 0
Iinjp 0 ainp dc 0 ac 0
Iinjn 0 ainn dc 0 ac 0

* common-mode injection at the outputs
Icmp 0 outp dc 0 ac 0
Icmn 0 outn dc 0 ac 0

* ties for .op and .ac
* The sources take the settled values of the transient before .op. 1 GOhm keeps the ties out of
* the transient and puts their pole near 500 Hz, far below the loop's band.
Rtsp topn tiesp 1e9
Rtsn topp tiesn 1e9
Rtcm cmfb tiecm 1e9
Vtsp tiesp 0 dc 0.9
Vtsn tiesn 0 dc 0.9
Vtcm tiecm 0 dc 0.9

.control
set num_threads=1
save v(outp) v(outn) v(topn) v(topp) v(ainp) v(ainn) v(cmfb) i(vinjp) i(vinjn)
tran 0.1n 1500n

* settled values at the end of the held amplify, and the settling time constant of the step
let vout = v(outp) - v(outn)
let vop = v(outp)
let von = v(outn)
let sp = v(topn)
let sn = v(topp)
let cm = v(cmfb)
linearize vout vop von sp sn cm
set tranplot = $curplot
let final = vout[3980]
let err1 = abs(vout[3300] - final)
let err2 = abs(vout[3600] - final)
set okv = 1
set ftauv = 0
if err2 <= 0 or err1 <= err2
  set okv = 0
else
  let tau = 30e-9 / ln(err1 / err2)
  let ftau = 1e-6 / (2 * pi * tau)
  set ftauv = $&ftau
end

* tie the summing nodes and CMFB to their settled values
* Each tie also carries its node's DC leakage (gmin, junctions and, on the summing nodes, the
* off top-plate switches), which drops millivolts across 1 GOhm. Each source is stepped by secant
* until its node sits at its settled value.
let cmset = cm[14980]
let spgoal = sp[14980]
let sngoal = sn[14980]
let tie = cmset
let tieprev = 0
let missprev = 0
let spset = spgoal
let spprev = 0
let spmissprev = 0
let snset = sngoal
let snprev = 0
let snmissprev = 0
delete all
save all
repeat 12
  alter vtsp dc = spset
  alter vtsn dc = snset
  alter vtcm dc = tie
  op
  let opcm = v(cmfb)
  let opsp = v(topn)
  let opsn = v(topp)
  set opplot = $curplot
  setplot $tranplot
  let spmiss = {$opplot}.opsp - spgoal
  let spstep = -spmiss
  if abs(spmiss - spmissprev) > 1e-12 and spprev > 0
    let spstep = -spmiss * (spset - spprev) / (spmiss - spmissprev)
  end
  let spprev = spset
  let spmissprev = spmiss
  let spset = spset + spstep
  let snmiss = {$opplot}.opsn - sngoal
  let snstep = -snmiss
  if abs(snmiss - snmissprev) > 1e-12 and snprev > 0
    let snstep = -snmiss * (snset - snprev) / (snmiss - snmissprev)
  end
  let snprev = snset
  let snmissprev = snmiss
  let snset = snset + snstep
  let miss = {$opplot}.opcm - cmset
  let step = -miss
  if abs(miss - missprev) > 1e-9 and tieprev > 0
    let step = -miss * (tie - tieprev) / (miss - missprev)
  end
  let tieprev = tie
  let missprev = miss
  let tie = tie + step
end
set cmmissv = $&miss
let summiss = abs(spmiss) + abs(snmiss)
set summissv = $&summiss
setplot $opplot
let dop = abs(v(outp) - {$tranplot}.vop[14980])
let don = abs(v(outn) - {$tranplot}.von[14980])
set dopv = $&dop
set donv = $&don
if $dopv > 0.02 or $donv > 0.02 or abs($cmmissv) > 1e-6 or $summissv > 1e-6
  set okv = 0
end
echo "operating point against transient: outp off by $dopv V, outn off by $donv V, CMFB off by $cmmissv V, summing nodes off by $summissv V"

* differential loop by voltage and current injection
alter vinjp ac = 0.5
alter vinjn ac = -0.5
ac dec 40 10k 10g
set dmplot = $curplot
let tv = -(v(topn) - v(topp)) / (v(ainp) - v(ainn))
alter vinjp ac = 0
alter vinjn ac = 0
alter iinjp ac = 0.5
alter iinjn ac = -0.5
ac dec 40 10k 10g
let idiff = i(vinjp) - i(vinjn)
let ti = idiff / (1 - idiff)
let tdm = ({$dmplot}.tv * ti - 1) / ({$dmplot}.tv + ti + 2)
let freq = frequency
let mag = mag(tdm)
let ph = 180 / pi * cph(tdm)
let fu = 0
let pm = -999
let j = 1
let n = length(mag)
repeat $&n
  if j < n
    if mag[j-1] >= 1 and mag[j] < 1 and fu = 0
      let x = ln(mag[j-1]) / (ln(mag[j-1]) - ln(mag[j]))
      let fu = real(freq[j-1]) * exp(x * ln(real(freq[j]) / real(freq[j-1])))
      let pm = 180 + ph[j-1] + x * (ph[j] - ph[j-1])
    end
  end
  let j = j + 1
end
let lowgain = mag[0]
let fumhz = fu / 1e6
set pmv = $&pm
set fuv = $&fumhz
set lowv = $&lowgain

* settling against the loop's slower closed-loop pole
* With a second pole at fu tan(PM), near 78 degrees of margin the closed loop settles on a real
* pole about 1.5 times fu, so the step's time constant is set against that pole rather than fu.
set fslowv = 0
if fu > 0
  let ratio = tan(pm * pi / 180)
  let disc = ratio * ratio - 4 * ratio * sqrt(1 + 1 / (ratio * ratio))
  let slow = ratio / 2
  if disc >= 0
    let slow = (ratio - sqrt(disc)) / 2
  end
  let fslow = fumhz * slow
  set fslowv = $&fslow
end

* common-mode loop by Blackman, output impedance with the loop running and with CMFB held
alter iinjp ac = 0
alter iinjn ac = 0
alter icmp ac = 0.5
alter icmn ac = 0.5
ac dec 40 10k 10g
set cmplot = $curplot
let zc = v(outp) + v(outn)
alter vtcm dc = {$tranplot}.cmset
alter rtcm = 1e-3
ac dec 40 10k 10g
let zo = v(outp) + v(outn)
let tcm = zo / {$cmplot}.zc - 1
let cmag = mag(tcm)
let cph = 180 / pi * cph(tcm)
let cfu = 0
let cpm = -999
let j = 1
let n = length(cmag)
repeat $&n
  if j < n
    if cmag[j-1] >= 1 and cmag[j] < 1 and cfu = 0
      let x = ln(cmag[j-1]) / (ln(cmag[j-1]) - ln(cmag[j]))
      let cpm = 180 + cph[j-1] + x * (cph[j] - cph[j-1])
      let cfu = real(frequency[j-1]) * exp(x * ln(real(frequency[j]) / real(frequency[j-1]))) / 1e6
    end
  end
  let j = j + 1
end

* report
echo "loop gain at 10 kHz $lowv, unity gain $fuv MHz, slower closed-loop pole $fslowv MHz, settling time constant gives $ftauv MHz"
if $ftauv < 0.7 * $fslowv or $ftauv > 1.3 * $fslowv
  set okv = 0
end
if $okv > 0 and $fuv > 0
  echo "phase_margin_deg = $pmv"
  echo "unity_gain_mhz = $fuv"
end
let cmlow = cmag[0]
echo "common-mode loop gain at 10 kHz $&cmlow, unity gain $&cfu MHz"
if $okv > 0 and cfu > 0
  echo "cm_phase_margin_deg = $&cpm"
end
.endc
.end
