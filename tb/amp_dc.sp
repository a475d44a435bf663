* residue amplifier dc gain

.param vcm=0.9
.param tcycle=200n

* supplies and references
Vsup vdd 0 {vdd}
Vref vcm 0 {vcm}

* bias and amplifier
xbias vdd 0 vbp vbpc vbnc vbn bias_gen
xdut vdd 0 sump sumn outp outn vcm vbp vbpc vbnc vbn amp cmfb residue_amp

* amplify control, 100 ns reset then 100 ns amplify
Vamp ampsrc 0 pulse(0 {vdd} 100n 0.2n 0.2n 99.8n {tcycle})
Ramp ampsrc amp 100

* summing-node reset, released 15 ns before amplify and closed 2 ns after it ends
Vsum sumctl 0 pulse(1 0 85n 0.2n 0.2n 117n {tcycle})
Srstp sump vcm sumctl 0 swsum
Srstn sumn vcm sumctl 0 swsum
.model swsum sw vt=0.5 vh=0.01 ron=100 roff=1e13

* residue steps on the bottom plates, settled before amplify and back to VCM after it
* output targets per cycle: -0.7 -0.7 -0.35 0 0.35 0.7 (the first cycle warms the CMFB)
Vbotp botsrcp 0 pwl(0 {vcm}
+ 290n {vcm} 292n {vcm-0.0875} 405n {vcm-0.0875} 407n {vcm}
+ 490n {vcm} 492n {vcm-0.0875} 605n {vcm-0.0875} 607n {vcm}
+ 690n {vcm} 692n {vcm-0.04375} 805n {vcm-0.04375} 807n {vcm}
+ 890n {vcm} 892n {vcm} 1005n {vcm} 1007n {vcm}
+ 1090n {vcm} 1092n {vcm+0.04375} 1205n {vcm+0.04375} 1207n {vcm}
+ 1290n {vcm} 1292n {vcm+0.0875} 1405n {vcm+0.0875} 1407n {vcm})
Vbotn botsrcn 0 pwl(0 {vcm}
+ 290n {vcm} 292n {vcm+0.0875} 405n {vcm+0.0875} 407n {vcm}
+ 490n {vcm} 492n {vcm+0.0875} 605n {vcm+0.0875} 607n {vcm}
+ 690n {vcm} 692n {vcm+0.04375} 805n {vcm+0.04375} 807n {vcm}
+ 890n {vcm} 892n {vcm} 1005n {vcm} 1007n {vcm}
+ 1090n {vcm} 1092n {vcm-0.04375} 1205n {vcm-0.04375} 1207n {vcm}
+ 1290n {vcm} 1292n {vcm-0.0875} 1405n {vcm-0.0875} 1407n {vcm})
Rbotp botsrcp botp 200
Rbotn botsrcn botn 200

* input units, 8 x 20 fF per side
XCINP botp sump sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8
XCINN botn sumn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8

* feedback units, 2 x 20 fF per side
XCFP outn sump sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2
XCFN outp sumn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2

* comparator input and wiring on the summing nodes
XCPP sump 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCPN sumn 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* stage-2 load, 1.1 pF per side
XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3

.control
set num_threads=1
save v(outp) v(outn) v(sump) v(sumn)
tran 0.1n 1400n

* sample each settled step at the end of amplify, without meas to keep the log free of figure lines
let vout = v(outp) - v(outn)
let vsum = v(sump) - v(sumn)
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
if ok > 0
  let gdb = 20 * log10(gmin)
  echo "gain_min_db = $&gdb"
  echo "output_cm_v = $&cmworst"
end
.endc
.end
