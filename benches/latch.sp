* upclat_latch_1 bench: swing, clock-to-Q, tail current, tail node, hold, loop gain and toggle rate

* part 0 is the walk below and the loop gain, part 1 the toggle search, with D at rate and the clock held high;
* the control section sets both before each reset
.param part=0 rate=1e9

* supplies and bias
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vtail VSSD 0 0
Iref VDD IREF 50u
Xbias IREF VBN VDD VSS VDD VSS upclat_bias_1

* clock and data at CML levels, each through a driving buffer
.if (part == 0)
* CK is high to 1 ns, low to 7 ns (hold against D going low at 1.5 ns), high to 8 ns, low to 9.5 ns and high to 10.5 ns
Vck CKP 0 PWL(0 {vdd} 1n {vdd} 1.02n {vdd-0.37} 7n {vdd-0.37} 7.02n {vdd} 8n {vdd} 8.02n {vdd-0.37} 9.5n {vdd-0.37} 9.52n {vdd} 10.5n {vdd} 10.52n {vdd-0.37})
Vckn CKM 0 PWL(0 {vdd-0.37} 1n {vdd-0.37} 1.02n {vdd} 7n {vdd} 7.02n {vdd-0.37} 8n {vdd-0.37} 8.02n {vdd} 9.5n {vdd} 9.52n {vdd-0.37} 10.5n {vdd-0.37} 10.52n {vdd})
Vd DP 0 PWL(0 {vdd} 1.5n {vdd} 1.52n {vdd-0.37} 8.5n {vdd-0.37} 8.52n {vdd})
Vdn DM 0 PWL(0 {vdd-0.37} 1.5n {vdd-0.37} 1.52n {vdd} 8.5n {vdd} 8.52n {vdd-0.37})
.else
Vck CKP 0 {vdd}
Vckn CKM 0 {vdd-0.37}
Vd DP 0 PULSE({vdd-0.37} {vdd} 100p 20p 20p {0.5/rate-20p} {1/rate})
Vdn DM 0 PULSE({vdd} {vdd-0.37} 100p 20p 20p {0.5/rate-20p} {1/rate})
.endif
Xckbuf CKP CKM CK CKN VBN VDD VSS VDD VSS upclat_buf_1
Xdbuf DP DM D DN VBN VDD VSS VDD VSS upclat_buf_1

* latch under test, its tail current through Vtail, and a fan-out of two buffers
Xdut D DN CK CKN Q QN VBN VDD VSSD VDD VSS upclat_latch_1
Xload1 Q QN L1 L1N VBN VDD VSS VDD VSS upclat_buf_1
Xload2 Q QN L2 L2N VBN VDD VSS VDD VSS upclat_buf_1

.if (part == 0)
* a second latch for the loop gain at balance: outputs forced about the common mode, clock and data static
* through their own buffers, and a bias of its own that can be switched off; sources are set relative to VDD
Igbias VDD GIREF 50u
Xgbias GIREF GVBN VDD VSS VDD VSS upclat_bias_1
Vgck GCKP VDD DC -0.37
Vgckn GCKM VDD DC 0
Vgd GDP VDD DC 0
Vgdn GDM VDD DC -0.37
Xgckbuf GCKP GCKM GCK GCKN VBN VDD VSS VDD VSS upclat_buf_1
Xgdbuf GDP GDM GD GDN VBN VDD VSS VDD VSS upclat_buf_1
Vgq GQ VDD DC -0.18
Vgqn GQN VDD DC -0.18
Xgain GD GDN GCK GCKN GQ GQN GVBN VDD VSS VDD VSS upclat_latch_1
.endif

.control
set num_threads=1
tran 1p 11n

* stored difference after 5 ns of hold against opposing data
let clock = v(ck) - v(ckn)
let output = v(q) - v(qn)
wrdata latch_waves.txt clock output v(d) v(dn)
meas tran held FIND output AT=6.5n

* clock to Q between differential zero crossings: Q falls at 7 ns, rises at 9.5 ns
meas tran clk_q_fall TRIG clock VAL=0 RISE=1 TARG output VAL=0 FALL=1
meas tran clk_q_rise TRIG clock VAL=0 RISE=2 TARG output VAL=0 RISE=1

* settled levels: Q high while held, low while transparent to D low
meas tran q_high AVG v(q) FROM=6n TO=6.5n
meas tran qn_low AVG v(qn) FROM=6n TO=6.5n
meas tran q_low AVG v(q) FROM=7.6n TO=8n
meas tran qn_high AVG v(qn) FROM=7.6n TO=8n

* tail node and tail current
meas tran tail_low MIN v(xdut.tail) FROM=0.5n TO=11n
meas tran tail AVG i(vtail) FROM=0.5n TO=11n

let hold_mv = 1e3 * held
let clk_q_ps = 1e12 * max(clk_q_fall, clk_q_rise)
let swing_mv = 1e3 * min(q_high - q_low, qn_high - qn_low)
let tail_node_mv = 1e3 * tail_low
let itail_ua = 1e6 * tail
echo "hold_mv = $&hold_mv"
echo "clk_q_ps = $&clk_q_ps"
echo "swing_mv = $&swing_mv"
echo "tail_node_mv = $&tail_node_mv"
echo "itail_ua = $&itail_ua"

* differential conductance of the forced outputs while holding, from two small steps
alter vgq = -0.1775
alter vgqn = -0.1825
op
let hold_plus = i(vgq) - i(vgqn)
alter vgq = -0.1825
alter vgqn = -0.1775
op
let hold_minus = i(vgq) - i(vgqn)

* the same with the tail off, which leaves the loads
alter igbias = 0
op
let load_minus = i(vgq) - i(vgqn)
alter vgq = -0.1775
alter vgqn = -0.1825
op
let load_plus = i(vgq) - i(vgqn)

* the hold pair's net transconductance against the loads' conductance is its loop gain
let loop_gain = 1 - (op1.hold_plus - op2.hold_minus) / (op4.load_plus - op3.load_minus)
echo "loop_gain = $&loop_gain"

* toggle rate, the clock held high so that the latch is transparent: the listed rates of D from 1 GHz upwards
* in 0.25 GHz steps to 7 GHz, stopping at the first that fails; each run settles for two input periods and
* is judged over the next two
destroy all

* D to Q while transparent, between differential zero crossings, with D at 1 GHz and the clock held high
alterparam part = 1
alterparam rate = 1e9
reset
tran 20p 4.1n 0 20p
let input = v(d) - v(dn)
let output = v(q) - v(qn)
meas tran dq_rise TRIG input VAL=0 RISE=2 TARG output VAL=0 RISE=2
meas tran dq_fall TRIG input VAL=0 FALL=2 TARG output VAL=0 FALL=2
let dq_ps = 1e12 * max(dq_rise, dq_fall)
echo "dq_ps = $&dq_ps"
destroy all

let first_ghz = 1
let last_ghz = 7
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
  alterparam part = 1
  alterparam rate = $&hz
  reset
  tran $&tmax $&stop 0 $&tmax

  * least peak-to-peak swing of the two outputs over the judged window, and the differential zero
  * crossings in it, each placed between its two samples; the verdict stays -1 when the run stops short
  * of the window's end or a vector is missing
  let verdict = -1
  let outside = time lt from
  let swing_p = vecmax(v(q) - 10 * outside) - vecmin(v(q) + 10 * outside)
  let swing_n = vecmax(v(qn) - 10 * outside) - vecmin(v(qn) + 10 * outside)
  let toggle_mv = 1e3 * min(swing_p, swing_n)
  let output = v(q) - v(qn)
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
    echo "latch: the run at $&ghz GHz cannot be judged, so max_toggle_ghz is not printed"
    destroy all
    let judged = 0
    break
  end
  if verdict eq 0
    echo "latch: $&ghz GHz fails: swing $&toggle_mv mV against 300 mV, $&edges output edges against $&wanted"
    destroy all
    break
  end
  echo "latch: $&ghz GHz passes: swing $&toggle_mv mV, $&edges output edges"
  destroy all
  let passed = ghz
  let ghz = ghz + 0.25
end
if judged
  if passed eq 0
    echo "latch: the lowest listed rate fails, so max_toggle_ghz is not printed"
  else
    if ghz gt last_ghz
      echo "latch: every listed rate passes up to the top of the list, $&last_ghz GHz, which is printed"
    end
    echo "max_toggle_ghz = $&passed"
  end
end
.endc
.end
