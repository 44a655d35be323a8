* upclat_and2_1 bench: delay, swing and tail node over every input, output edge and state, and toggle rate

* part 0 is the walk over every case, and each later part the toggle search of one input; the control
* section sets the part and the rate before each reset
.param part=0 rate=1e9

* supplies and bias
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vtail VSSD 0 0
Iref VDD IREF 50u
Xbias IREF VBN VDD VSS VDD VSS upclat_bias_1

* every input pair at CML levels through its own driving buffer, one edge every 1 ns after a 1 ns lead;
* benches/gates.py holds the same schedule (GATES["and2"]), judges each edge as a case and prints these
* sources (python3 benches/gates.py --sources and2)
* (A, B) from 0 0: A rises at 1 ns and falls at 2 ns with B at 0, B rises at 3 ns with A at 0,
* A rises at 4 ns with B at 1, B falls at 5 ns and rises at 6 ns with A at 1, A falls at 7 ns with B at 1
* and B falls at 8 ns with A at 0
.if (part == 0)
Va AP 0 PWL(0 {vdd-0.37} 1n {vdd-0.37} 1.02n {vdd} 2n {vdd} 2.02n {vdd-0.37} 4n {vdd-0.37} 4.02n {vdd}
+ 7n {vdd} 7.02n {vdd-0.37})
Van AM 0 PWL(0 {vdd} 1n {vdd} 1.02n {vdd-0.37} 2n {vdd-0.37} 2.02n {vdd} 4n {vdd} 4.02n {vdd-0.37}
+ 7n {vdd-0.37} 7.02n {vdd})
Vb BP 0 PWL(0 {vdd-0.37} 3n {vdd-0.37} 3.02n {vdd} 5n {vdd} 5.02n {vdd-0.37} 6n {vdd-0.37} 6.02n {vdd}
+ 8n {vdd} 8.02n {vdd-0.37})
Vbn BM 0 PWL(0 {vdd} 3n {vdd} 3.02n {vdd-0.37} 5n {vdd-0.37} 5.02n {vdd} 6n {vdd} 6.02n {vdd-0.37}
+ 8n {vdd-0.37} 8.02n {vdd})
.elseif (part == 1)
* B toggles with A at 1
Va AP 0 {vdd}
Van AM 0 {vdd-0.37}
Vb BP 0 PULSE({vdd-0.37} {vdd} 100p 20p 20p {0.5/rate-20p} {1/rate})
Vbn BM 0 PULSE({vdd} {vdd-0.37} 100p 20p 20p {0.5/rate-20p} {1/rate})
.else
* A toggles with B at 1
Va AP 0 PULSE({vdd-0.37} {vdd} 100p 20p 20p {0.5/rate-20p} {1/rate})
Van AM 0 PULSE({vdd} {vdd-0.37} 100p 20p 20p {0.5/rate-20p} {1/rate})
Vb BP 0 {vdd}
Vbn BM 0 {vdd-0.37}
.endif
Xabuf AP AM A AN VBN VDD VSS VDD VSS upclat_buf_1
Xbbuf BP BM B BN VBN VDD VSS VDD VSS upclat_buf_1

* gate under test (Y = A & B), its tail current through Vtail, and a fan-out of two buffers
Xdut A AN B BN Y YN VBN VDD VSSD VDD VSS upclat_and2_1
Xload1 Y YN L1 L1N VBN VDD VSS VDD VSS upclat_buf_1
Xload2 Y YN L2 L2N VBN VDD VSS VDD VSS upclat_buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* steps of at most 5 ps; against 2 ps the figures move by less than 0.1 ps and 0.5 mV
tran 1p 9n 0 5p

* input pair differences, both outputs and the tail node, for benches/gates.py
let in_a = v(a) - v(an)
let in_b = v(b) - v(bn)
wrdata and2_waves.txt in_a in_b v(y) v(yn) v(xdut.tail)

* tail current over the whole walk
meas tran tail AVG i(vtail) FROM=0.5n TO=9n
let itail_ua = 1e6 * tail
echo "itail_ua = $&itail_ua"

* toggle rate of each input in turn (B, A), the others at a sensitising state: the listed rates
* from 1 GHz, which every input passes, upwards in 0.25 GHz steps to 7 GHz, stopping at the first that
* fails; each run settles for two input periods and is judged over the next two. Only the least rate is
* printed, so an input's search also stops once it has passed the least rate of the inputs before it
destroy all
let first_ghz = 1
let last_ghz = 7
let settle = 2
let window = 2
compose parts values 1 2
let least = 0
let least_part = 0
let least_top = 0
let k = 0
while k lt length(parts)
  let part = parts[k]
  if part eq 1
    echo "and2: input B toggles with A at 1"
  end
  if part eq 2
    echo "and2: input A toggles with B at 1"
  end
  let ghz = first_ghz
  let passed = 0
  let judged = 1
  let capped = 0
  while ghz le last_ghz
    let hz = ghz * 1e9
    let period = 1 / hz
    let from = 100p + settle * period
    let to = from + window * period
    let tmax = period / 50

    * the run ends on the first whole picosecond after the window, since the tran line gets it in six digits
    let stop = ceil(to / 1p) * 1p
    alterparam part = $&part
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
      echo "and2: the run at $&ghz GHz cannot be judged, so max_toggle_ghz is not printed"
      destroy all
      let judged = 0
      break
    end
    if verdict eq 0
      echo "and2: $&ghz GHz fails: swing $&toggle_mv mV against 300 mV, $&edges output edges against $&wanted"
      destroy all
      break
    end
    echo "and2: $&ghz GHz passes: swing $&toggle_mv mV, $&edges output edges"
    destroy all
    let passed = ghz
    if least gt 0 & passed ge least
      let capped = 1
      echo "and2: this input has passed the least rate so far, so its search stops"
      break
    end
    let ghz = ghz + 0.25
  end

  * an input that cannot be judged or fails at the lowest listed rate leaves no figure
  if judged eq 0
    let least = 0
    break
  end
  if passed eq 0
    echo "and2: the lowest listed rate fails, so max_toggle_ghz is not printed"
    let least = 0
    break
  end
  if capped eq 0 & (least eq 0 | passed lt least)
    let least = passed
    let least_part = part
    let least_top = ghz gt last_ghz
  end
  let k = k + 1
end
if least gt 0
  if least_part eq 1
    echo "and2: the least rate is input B's, with A at 1"
  end
  if least_part eq 2
    echo "and2: the least rate is input A's, with B at 1"
  end
  if least_top
    echo "and2: that input passes up to the top of the list, $&last_ghz GHz, which is printed"
  end
  echo "max_toggle_ghz = $&least"
end
.endc
.end
