* upclat_buf_1 bench: swing, delay, tail current and toggle rate

* input rate; the control section raises it for the toggle search
.param rate=1e9

* supplies and bias
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vtail VSSD 0 0
Iref VDD IREF 50u
Xbias IREF VBN VDD VSS VDD VSS upclat_bias_1

* differential source at CML levels, through a driving buffer
Vin INP 0 PULSE({vdd-0.37} {vdd} 100p 20p 20p {0.5/rate-20p} {1/rate})
Vinn INN 0 PULSE({vdd} {vdd-0.37} 100p 20p 20p {0.5/rate-20p} {1/rate})
Xdrive INP INN A AN VBN VDD VSS VDD VSS upclat_buf_1

* device under test, its tail current through Vtail, and a fan-out of two buffers
Xdut A AN Y YN VBN VDD VSSD VDD VSS upclat_buf_1
Xload1 Y YN L1 L1N VBN VDD VSS VDD VSS upclat_buf_1
Xload2 Y YN L2 L2N VBN VDD VSS VDD VSS upclat_buf_1

.control
set num_threads=1
tran 0.5p 3.1n

* delay between differential zero crossings, both edges of the second period
let input = v(a) - v(an)
let output = v(y) - v(yn)
wrdata buf_waves.txt input output
meas tran delay_rise TRIG input VAL=0 RISE=2 TARG output VAL=0 RISE=2
meas tran delay_fall TRIG input VAL=0 FALL=2 TARG output VAL=0 FALL=2

* settled levels over the third period
meas tran y_high MAX v(y) FROM=2.1n TO=3.1n
meas tran y_low MIN v(y) FROM=2.1n TO=3.1n
meas tran yn_high MAX v(yn) FROM=2.1n TO=3.1n
meas tran yn_low MIN v(yn) FROM=2.1n TO=3.1n
meas tran tail AVG i(vtail) FROM=2.1n TO=3.1n

let delay_ps = 1e12 * max(delay_rise, delay_fall)
let swing_mv = 1e3 * min(y_high - y_low, yn_high - yn_low)
let itail_ua = 1e6 * tail
echo "delay_ps = $&delay_ps"
echo "swing_mv = $&swing_mv"
echo "itail_ua = $&itail_ua"

* toggle rate: the listed input rates from 2 GHz, which the buffer passes with a wide margin, upwards in
* 0.25 GHz steps to 8 GHz, stopping at the first that fails; each run settles for two input periods and
* is judged over the next two
destroy all
let first_ghz = 2
let last_ghz = 8
let settle = 2
let window = 2
let ghz = first_ghz
let passed = 0
let judged = 1
while ghz le last_ghz
  let hz = ghz * 1e9
  let period = 1 / hz
  let from = 100p + settle * period
  let to = from + window * period
  let tmax = period / 50

  * the run ends on the first whole picosecond after the window, since the tran line gets it in six digits
  let stop = ceil(to / 1p) * 1p
  alterparam rate = $&hz
  reset
  tran $&tmax $&stop 0 $&tmax

  * least peak-to-peak swing of the two outputs over the judged window, and the differential zero
  * crossings in it, each placed between its two samples; the verdict stays -1 when the run stops short
  * of the window's end or a vector is missing
  let verdict = -1
  let outside = time lt from
  let swing_p = vecmax(v(y) - 10 * outside) - vecmin(v(y) + 10 * outside)
  let swing_n = vecmax(v(yn) - 10 * outside) - vecmin(v(yn) + 10 * outside)
  let toggle_mv = 1e3 * min(swing_p, swing_n)
  let output = v(y) - v(yn)
  let last = length(time) - 1
  let before = length(time) - 2
  let flips = abs((output[1,$&last] gt 0) - (output[0,$&before] gt 0))
  let slope = (output[1,$&last] - output[0,$&before]) / (time[1,$&last] - time[0,$&before])
  let crossing = time[0,$&before] - flips * output[0,$&before] / (flips * slope + 1 - flips)
  let edges = mean(flips * (crossing ge from) * (crossing lt to)) * length(flips)
  let wanted = 2 * window

  * a rate passes at 300 mV or more with one output edge for each input edge
  if time[last] ge to * (1 - 1e-6)
    let verdict = (toggle_mv ge 300) * (abs(edges - wanted) lt 0.5)
  end
  if verdict lt 0
    echo "buf: the run at $&ghz GHz cannot be judged, so max_toggle_ghz is not printed"
    destroy all
    let judged = 0
    break
  end
  if verdict eq 0
    echo "buf: $&ghz GHz fails: swing $&toggle_mv mV against 300 mV, $&edges output edges against $&wanted"
    destroy all
    break
  end
  echo "buf: $&ghz GHz passes: swing $&toggle_mv mV, $&edges output edges"
  destroy all
  let passed = ghz
  let ghz = ghz + 0.25
end
if judged
  if passed eq 0
    echo "buf: the lowest listed rate fails, so max_toggle_ghz is not printed"
  else
    if ghz gt last_ghz
      echo "buf: every listed rate passes up to the top of the list, $&last_ghz GHz, which is printed"
    end
    echo "max_toggle_ghz = $&passed"
  end
end
.endc
.end
