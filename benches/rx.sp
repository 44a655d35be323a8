* upclat_rx_1 bench: swing, delay, toggle rate, supply current, idle hold and idle edges

* part 1 runs the clock at freq; part 2 runs it at 1 GHz, stops it in a phase (1 high, 0 low) at 3.6 ns, moves
* both receiver inputs to VDD and, 20 ns later, both together to the common mode; the control section sets
* them before each reset
.param part=1 freq=1e9 phase=1

* supplies and bias; the receiver has its own supply
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vrx VDDR 0 {vdd}
Iref VDD IREF 50u
Xbias IREF VBN VDD VSS VDD VSS upclat_bias_1

* clock at CML levels into the driving buffer
.if (part == 1)
Vin INP 0 PULSE({vdd-0.37} {vdd} 100p 20p 20p {0.5/freq-20p} {1/freq})
Vinn INN 0 PULSE({vdd} {vdd-0.37} 100p 20p 20p {0.5/freq-20p} {1/freq})
Vsd VSSD 0 0
.else
Vin INP 0 PWL(0 {phase ? vdd-0.37 : vdd} 0.1n {phase ? vdd-0.37 : vdd} 0.12n {phase ? vdd : vdd-0.37}
+ 0.6n {phase ? vdd : vdd-0.37} 0.62n {phase ? vdd-0.37 : vdd} 1.1n {phase ? vdd-0.37 : vdd} 1.12n {phase ? vdd : vdd-0.37}
+ 1.6n {phase ? vdd : vdd-0.37} 1.62n {phase ? vdd-0.37 : vdd} 2.1n {phase ? vdd-0.37 : vdd} 2.12n {phase ? vdd : vdd-0.37}
+ 2.6n {phase ? vdd : vdd-0.37} 2.62n {phase ? vdd-0.37 : vdd} 3.1n {phase ? vdd-0.37 : vdd} 3.12n {phase ? vdd : vdd-0.37}
+ 23.6n {phase ? vdd : vdd-0.37} 23.62n {vdd-0.18})
Vinn INN 0 PWL(0 {phase ? vdd : vdd-0.37} 0.1n {phase ? vdd : vdd-0.37} 0.12n {phase ? vdd-0.37 : vdd}
+ 0.6n {phase ? vdd-0.37 : vdd} 0.62n {phase ? vdd : vdd-0.37} 1.1n {phase ? vdd : vdd-0.37} 1.12n {phase ? vdd-0.37 : vdd}
+ 1.6n {phase ? vdd-0.37 : vdd} 1.62n {phase ? vdd : vdd-0.37} 2.1n {phase ? vdd : vdd-0.37} 2.12n {phase ? vdd-0.37 : vdd}
+ 2.6n {phase ? vdd-0.37 : vdd} 2.62n {phase ? vdd : vdd-0.37} 3.1n {phase ? vdd : vdd-0.37} 3.12n {phase ? vdd-0.37 : vdd}
+ 23.6n {phase ? vdd-0.37 : vdd} 23.62n {vdd-0.18})
* the driver's ground rail rises to VDD at the stop, which turns its tail off and lets both of its outputs rise
* to VDD, and falls back 20 ns later with both of its inputs at the common mode
Vsd VSSD 0 PWL(0 0 3.6n 0 3.7n {vdd} 23.6n {vdd} 23.7n 0)
.endif

* the driver has a bias mirror of its own, so that its tail's turning off and on does not kick the receiver's VBN
Idrive VDD IREFD 50u
Xbiasd IREFD VBND VDD VSS VDD VSS upclat_bias_1
Xdrive INP INN A AN VBND VDD VSSD VDD VSS upclat_buf_1

* receiver under test and a fan-out of two buffers
Xdut A AN Y YN VBN VDDR VSS VDD VSS upclat_rx_1
Xload1 Y YN L1 L1N VBN VDD VSS VDD VSS upclat_buf_1
Xload2 Y YN L2 L2N VBN VDD VSS VDD VSS upclat_buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* input rates in GHz, and input periods to settle and to judge; benches/rx.py reads the waveforms with the
* same counts
compose rates values 1 1.25 1.5 1.75 2 2.25 2.5 2.75 3 3.25 3.5 3.75 4 4.25 4.5 4.75 5 5.25 5.5 5.75 6 6.25 6.5 6.75 7 7.25 7.5 7.75 8
let settle = 6
let window = 8

* rates upwards until one fails to give an output edge for every input edge at a 300 mV swing
let k = 0
while k lt length(rates)
  let hz = rates[k] * 1e9
  let period = 1 / hz
  let stop = 100p + (settle + window + 2) * period
  let tmax = period / 50
  alterparam part = 1
  alterparam freq = $&hz
  reset
  tran $&tmax $&stop 0 $&tmax
  let mhz = floor(rates[k] * 1000 + 0.5)
  let input = v(a) - v(an)
  let output = v(y) - v(yn)
  let supply = -i(vrx)
  set file = "rx_run_{$&mhz}mhz.txt"
  wrdata $file input output v(y) v(yn) supply

  * output edges and the smaller output swing over the judged window
  let from = 100p + settle * period
  let to = from + window * period
  meas tran y_high MAX v(y) FROM=$&from TO=$&to
  meas tran y_low MIN v(y) FROM=$&from TO=$&to
  meas tran yn_high MAX v(yn) FROM=$&from TO=$&to
  meas tran yn_low MIN v(yn) FROM=$&from TO=$&to
  let swing = min(y_high - y_low, yn_high - yn_low)
  let last = length(time) - 1
  let before = length(time) - 2
  let high = output gt 0
  let later = time gt from
  let flips = abs(high[1,$&last] - high[0,$&before]) * later[1,$&last]
  let edges = mean(flips) * length(flips)
  let swing_mv = 1e3 * swing
  echo "rx: $&mhz MHz, $&edges output edges after settling, swing $&swing_mv mV"
  if edges lt 2 * window
    echo "rx: too few output edges at $&mhz MHz, so no higher rate is run"
    destroy all
    break
  end
  if swing lt 0.3
    echo "rx: output swing under 300 mV at $&mhz MHz, so no higher rate is run"
    destroy all
    break
  end
  destroy all
  let k = k + 1
end

* idle cases: the clock stopped high, then low
foreach phase 1 0
  alterparam part = 2
  alterparam phase = $phase
  reset
  tran 10p 44n 0 10p
  let input = v(a) - v(an)
  let output = v(y) - v(yn)
  let common = (v(a) + v(an)) / 2 - v(vdd)
  set file = "rx_idle_{$phase}.txt"
  wrdata $file input output common
  echo "rx: idle case with the clock stopped in phase $phase"
  destroy all
end
.endc
.end
