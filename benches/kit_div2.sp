* kit_div2 bench: the kit's sg13g2_dfrbp_1 as a divide-by-2, highest toggle rate and power at 1 GHz

* supplies; the flip-flop has its own source so that its current is measured alone
Vdd VDD 0 {vdd}
Vff VDDFF 0 {vdd}
Vss VSS 0 0

* clock rail to rail with 20 ps edges through a kit clock buffer; the control loop steps freq
.param freq=1e9
Vclk CKIN 0 PULSE(0 {vdd} 100p 20p 20p {0.5/freq-20p} {1/freq})
Xckbuf CK CKIN VDD VSS sg13g2_buf_2

* flip-flop with QN fed back to D and RESET_B held high, Q loaded by a kit inverter
Xdut Q QN CK QN VDD VDDFF VSS sg13g2_dfrbp_1
Xload QB Q VDD VSS sg13g2_inv_1

.control
set num_threads=1

* input rates in GHz, searched upwards; the first rate that fails ends the search
compose rates values 1 1.5 2 2.5 3 4 5 6 7 8

* input periods to settle, output periods checked, and the tolerances as shares of an input period and of the supply
let settle = 6
let periods = 4
let tolerance = 0.1
let swing = 0.1
let passed = 0
let power = 0
let step = 0

while step lt length(rates)
  let hz = rates[step] * 1e9
  let period = 1 / hz
  let start = 100p + settle * period
  let stop = start + (2 * periods + 2) * period
  let tstep = period / 200
  alterparam freq = $&hz
  reset
  tran $&tstep $&stop 0 $&tstep

  * check: from start on, 2 * periods + 1 crossings of Q at half the supply, each output period
  * (a crossing to the next but one) two input periods within tolerance, and every output period
  * within swing of both rails; divides is 1 when all of these hold
  let supply = mean(v(vddff))
  let half = supply / 2
  let samples = length(time)
  let last = samples - 1
  let before = samples - 2
  let ta = time[0,$&before]
  let tb = time[1,$&last]
  let va = v(q)[0,$&before]
  let vb = v(q)[1,$&last]
  let crossed = abs((vb ge half) - (va ge half))
  * interpolate each crossing; the 1 added where Q does not cross keeps the divisor from zero
  let when = ta + (half - va) * (tb - ta) / (vb - va + 1 - crossed)

  * the crossings after start in order; a missing one is taken as 1 s, which fails the period check
  let crossings = vector(2 * periods + 1)
  let previous = start
  let k = 0
  while k lt 2 * periods + 1
    let later = crossed * (when gt previous)
    let crossings[k] = vecmin(when * later + (1 - later))
    let previous = crossings[k]
    let k = k + 1
  end

  let divides = 1
  let k = 0
  while k lt 2 * periods - 1
    if abs(crossings[k + 2] - crossings[k] - 2 * period) gt tolerance * period
      let divides = 0
    end
    let k = k + 1
  end

  let k = 0
  while k lt periods
    let inside = (time ge crossings[2 * k]) * (time le crossings[2 * k + 2])
    if vecmax(v(q) * inside) lt (1 - swing) * supply
      let divides = 0
    end
    if vecmin(v(q) * inside + supply * (1 - inside)) gt swing * supply
      let divides = 0
    end
    let k = k + 1
  end

  let ghz = rates[step]
  if divides eq 0
    echo "kit_div2: Q does not divide $&ghz GHz by two; the search ends"
    break
  end
  echo "kit_div2: Q divides $&ghz GHz by two"
  let passed = rates[step]

  * flip-flop power over whole output periods at 1 GHz, the first rate
  if step eq 0
    let from = crossings[0]
    let to = crossings[2 * periods]
    meas tran ff_current AVG i(vff) FROM=$&from TO=$&to
    let power = -ff_current * supply
  end
  let step = step + 1
end

* figures only from rates that divided
if passed gt 0
  let max_toggle_ghz = passed
  let power_uw = 1e6 * power
  echo "max_toggle_ghz = $&max_toggle_ghz"
  echo "power_uw = $&power_uw"
else
  echo "kit_div2: no rate divides, so no figure is printed"
end
.endc
.end
