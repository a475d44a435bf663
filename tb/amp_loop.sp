* residue amplifier loop gain

.param vcm=0.9

* supplies and references
Vsup vdd 0 {vdd}
Vref vcm 0 {vcm}

* bias and amplifier
xbias vdd 0 vbp vbpc vbnc vbn bias_gen
xdut vdd 0 ainp ainn outp outn vcm vbp vbpc vbnc vbn amp cmfb residue_amp

* amplify control, two 200 ns cycles and then a held amplify
* The last amplify is held for 1 us because CMFB still moves by about 15 uV after 100 ns, and the
* common-mode gain with CMFB tied is several thousand, so .op only matches a fully settled point.
Vamp ampsrc 0 dc {vdd} pwl(0 0 100n 0 100.2n {vdd} 200n {vdd} 200.2n 0 300n 0 300.2n {vdd}
+ 400n {vdd} 400.2n 0 500n 0 500.2n {vdd})
Ramp ampsrc amp 100

* summing-node reset, released 15 ns before amplify and closed 2 ns after it ends
Vsum sumctl 0 dc 0 pwl(0 1 85n 1 85.2n 0 202n 0 202.2n 1 285n 1 285.2n 0 402n 0 402.2n 1
+ 485n 1 485.2n 0)
Srstp sump vcm sumctl 0 swsum
Srstn sumn vcm sumctl 0 swsum
.model swsum sw vt=0.5 vh=0.01 ron=100 roff=1e13

* one residue step of +0.35 V out in the second cycle, zero in the first and third
Vbotp botsrcp 0 dc {vcm} pwl(0 {vcm} 290n {vcm} 292n {vcm+0.04375} 405n {vcm+0.04375} 407n {vcm})
Vbotn botsrcn 0 dc {vcm} pwl(0 {vcm} 290n {vcm} 292n {vcm-0.04375} 405n {vcm-0.04375} 407n {vcm})
Rbotp botsrcp botp 200
Rbotn botsrcn botn 200

* input units, 8 x 20 fF per side
XCINP botp sump sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8
XCINN botn sumn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8

* feedback units, 2 x 20 fF per side
XCFP outn sump sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2
XCFN outp sumn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2

* loop-break injection at the amplifier inputs
Vinjp ainp sump dc 0 ac 0
Vinjn ainn sumn dc 0 ac 0
Iinjp 0 ainp dc 0 ac 0
Iinjn 0 ainn dc 0 ac 0

* common-mode injection at the outputs
Icmp 0 outp dc 0 ac 0
Icmn 0 outn dc 0 ac 0

* ties for .op and .ac
* The sources take the settled values of the transient before .op. 1 TOhm keeps the ties out of the transient.
Rtsp sump tiesp 1e12
Rtsn sumn tiesn 1e12
Rtcm cmfb tiecm 1e12
Vtsp tiesp 0 dc {vcm}
Vtsn tiesn 0 dc {vcm}
Vtcm tiecm 0 dc {vcm}

* comparator input and wiring on the summing nodes
XCPP sump 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCPN sumn 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* stage-2 load, 1.1 pF per side
XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3

.control
set num_threads=1
save v(outp) v(outn) v(sump) v(sumn) v(ainp) v(ainn) v(cmfb) i(vinjp) i(vinjn)
tran 0.1n 1500n

* settled values at the end of the held amplify, and the settling time constant of the step
let vout = v(outp) - v(outn)
let vop = v(outp)
let von = v(outn)
let sp = v(sump)
let sn = v(sumn)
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
* The CMFB tie also carries the node's DC leakage (gmin and junctions, a few pA), which drops volts
* across 1 TOhm. Its source is stepped by secant until the node sits at its settled value.
let cmset = cm[14980]
let spset = sp[14980]
let snset = sn[14980]
let tie = cmset
let tieprev = 0
let missprev = 0
delete all
save all
repeat 8
  alter vtsp dc = spset
  alter vtsn dc = snset
  alter vtcm dc = tie
  op
  let opcm = v(cmfb)
  let opsp = v(sump)
  let opsn = v(sumn)
  set opplot = $curplot
  setplot $tranplot
  let spset = spset + sp[14980] - {$opplot}.opsp
  let snset = snset + sn[14980] - {$opplot}.opsn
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
setplot $opplot
let dop = abs(v(outp) - {$tranplot}.vop[14980])
let don = abs(v(outn) - {$tranplot}.von[14980])
set dopv = $&dop
set donv = $&don
if $dopv > 0.02 or $donv > 0.02 or abs($cmmissv) > 1e-6
  set okv = 0
end
echo "operating point against transient: outp off by $dopv V, outn off by $donv V, CMFB off by $cmmissv V"

* differential loop by voltage and current injection
alter vinjp ac = 0.5
alter vinjn ac = -0.5
ac dec 40 10k 10g
set dmplot = $curplot
let tv = -(v(sump) - v(sumn)) / (v(ainp) - v(ainn))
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
echo "loop gain at 10 kHz $lowv, unity gain $fuv MHz, settling time constant gives $ftauv MHz"
if $fuv < 0.7 * $ftauv or $fuv > 1.3 * $ftauv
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
