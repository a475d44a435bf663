* bias generator start-up

* supply ramp over 1 us, measured through its own source
Vramp vramp 0 pwl(0 0 1u {vdd})
Vmeter vramp vdd dc 0
xbias vdd 0 vbp vbpc vbnc vbn bias_gen

* gate loads of the amplifier devices on each bias line
Cvbp vdd vbp 1p
Cvbpc vdd vbpc 0.2p
Cvbnc vbnc 0 0.2p
Cvbn vbn 0 1p

* thermal voltage at the run temperature
Bthermal thermal 0 v = 8.617333e-5 * (temper + 273.15)

.control
set num_threads=1
save i(vmeter) v(vdd) v(xbias.degen) v(thermal)
tran 1n 10u

* last upward crossing of 90 % of the final current, counted back from the end
let isup = i(vmeter)
let supply = v(vdd)
let degen = v(xbias.degen)
let floor = ln(4) * v(thermal)
linearize isup supply degen floor

* running-core check
* A running constant-gm core with K = 4 drops at least ln(4) kT/q across its resistor, which is the
* weak-inversion value, and strong inversion only adds to it. A dead core drops almost nothing.
let vfinal = degen[length(degen)-1]
let vfloor = floor[length(floor)-1]
let n = length(isup)
let ifinal = isup[n-1]
let level = 0.9 * ifinal
let tlast = -1
let j = n - 1
repeat $&n
  if j > 0
    if isup[j] >= level and isup[j-1] < level and tlast < 0
      let tlast = time[j]
    end
  end
  let j = j - 1
end
if vfinal > vfloor and tlast >= 0
  let startup = tlast - 1e-6
  if startup < 0
    let startup = 0
  end
  let startup = startup * 1e6
  echo "startup_us = $&startup"
end
echo "final current $&ifinal A, resistor drop $&vfinal V against $&vfloor V"
.endc
.end
