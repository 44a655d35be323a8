* upclat_dff_1 bench: swing, clock-to-Q, tail nodes, loop gain, hold and clock rate

* part 0 is the walk below, the stopped clock and the loop gain, part 1 the clock rate search, with the
* clock at rate and D alternating every cycle; the control section sets both before each reset
.param part=0 rate=1e9

* supplies and bias
Vdd VDD 0 {vdd}
Vss VSS 0 0
Iref VDD IREF 50u
Xbias IREF VBN VDD VSS VDD VSS upclat_bias_1

* clock and data at CML levels, each through a driving buffer
.if (part == 0)
* CK rises at 1, 2, 3, 4 and 5 ns, stays high to 10 ns and low to 15 ns, and rises again at 15 ns;
* D rises at 1.5 ns, falls at 2.5 ns, rises at 3.5 ns and falls at 5.3 ns, against the stored high
Vck CKP 0 PWL(0 {vdd-0.37} 1n {vdd-0.37} 1.02n {vdd} 1.5n {vdd} 1.52n {vdd-0.37} 2n {vdd-0.37} 2.02n {vdd}
+ 2.5n {vdd} 2.52n {vdd-0.37} 3n {vdd-0.37} 3.02n {vdd} 3.5n {vdd} 3.52n {vdd-0.37} 4n {vdd-0.37} 4.02n {vdd}
+ 4.5n {vdd} 4.52n {vdd-0.37} 5n {vdd-0.37} 5.02n {vdd} 10n {vdd} 10.02n {vdd-0.37} 15n {vdd-0.37} 15.02n {vdd}
+ 15.5n {vdd} 15.52n {vdd-0.37})
Vckn CKM 0 PWL(0 {vdd} 1n {vdd} 1.02n {vdd-0.37} 1.5n {vdd-0.37} 1.52n {vdd} 2n {vdd} 2.02n {vdd-0.37}
+ 2.5n {vdd-0.37} 2.52n {vdd} 3n {vdd} 3.02n {vdd-0.37} 3.5n {vdd-0.37} 3.52n {vdd} 4n {vdd} 4.02n {vdd-0.37}
+ 4.5n {vdd-0.37} 4.52n {vdd} 5n {vdd} 5.02n {vdd-0.37} 10n {vdd-0.37} 10.02n {vdd} 15n {vdd} 15.02n {vdd-0.37}
+ 15.5n {vdd-0.37} 15.52n {vdd})
Vd DP 0 PWL(0 {vdd-0.37} 1.5n {vdd-0.37} 1.52n {vdd} 2.5n {vdd} 2.52n {vdd-0.37} 3.5n {vdd-0.37} 3.52n {vdd}
+ 5.3n {vdd} 5.32n {vdd-0.37})
Vdn DM 0 PWL(0 {vdd} 1.5n {vdd} 1.52n {vdd-0.37} 2.5n {vdd-0.37} 2.52n {vdd} 3.5n {vdd} 3.52n {vdd-0.37}
+ 5.3n {vdd-0.37} 5.32n {vdd})
.else
* D changes half a clock period after each rising clock edge, so it alternates every cycle
Vck CKP 0 PULSE({vdd-0.37} {vdd} 100p 20p 20p {0.5/rate-20p} {1/rate})
Vckn CKM 0 PULSE({vdd} {vdd-0.37} 100p 20p 20p {0.5/rate-20p} {1/rate})
Vd DP 0 PULSE({vdd-0.37} {vdd} {100p+0.5/rate} 20p 20p {1/rate-20p} {2/rate})
Vdn DM 0 PULSE({vdd} {vdd-0.37} {100p+0.5/rate} 20p 20p {1/rate-20p} {2/rate})
.endif
Xckbuf CKP CKM CK CKN VBN VDD VSS VDD VSS upclat_buf_1
Xdbuf DP DM D DN VBN VDD VSS VDD VSS upclat_buf_1

* flip-flop under test and a fan-out of two buffers
Xdut D DN CK CKN Q QN VBN VDD VSS VDD VSS upclat_dff_1
Xload1 Q QN L1 L1N VBN VDD VSS VDD VSS upclat_buf_1
Xload2 Q QN L2 L2N VBN VDD VSS VDD VSS upclat_buf_1

.if (part == 0)
* a second flip-flop on the same data, clocked at its pins from sources swinging VDD to VDD - 0.30 V,
* the only ideal clock at a cell in this bench
Vlck LCK 0 PWL(0 {vdd-0.30} 1n {vdd-0.30} 1.02n {vdd} 1.5n {vdd} 1.52n {vdd-0.30} 2n {vdd-0.30} 2.02n {vdd}
+ 2.5n {vdd} 2.52n {vdd-0.30} 3n {vdd-0.30} 3.02n {vdd} 3.5n {vdd} 3.52n {vdd-0.30} 4n {vdd-0.30} 4.02n {vdd}
+ 4.5n {vdd} 4.52n {vdd-0.30} 5n {vdd-0.30} 5.02n {vdd} 10n {vdd} 10.02n {vdd-0.30} 15n {vdd-0.30} 15.02n {vdd}
+ 15.5n {vdd} 15.52n {vdd-0.30})
Vlckn LCKN 0 PWL(0 {vdd} 1n {vdd} 1.02n {vdd-0.30} 1.5n {vdd-0.30} 1.52n {vdd} 2n {vdd} 2.02n {vdd-0.30}
+ 2.5n {vdd-0.30} 2.52n {vdd} 3n {vdd} 3.02n {vdd-0.30} 3.5n {vdd-0.30} 3.52n {vdd} 4n {vdd} 4.02n {vdd-0.30}
+ 4.5n {vdd-0.30} 4.52n {vdd} 5n {vdd} 5.02n {vdd-0.30} 10n {vdd-0.30} 10.02n {vdd} 15n {vdd} 15.02n {vdd-0.30}
+ 15.5n {vdd-0.30} 15.52n {vdd})
Xlow D DN LCK LCKN QL QNL VBN VDD VSS VDD VSS upclat_dff_1

* a third flip-flop for the slave's loop gain at balance: clock low, so that the slave holds, and data
* static through their own buffers, outputs forced about the common mode, and a bias of its own that can
* be switched off; sources are set relative to VDD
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
Xgain GD GDN GCK GCKN GQ GQN GVBN VDD VSS VDD VSS upclat_dff_1
.endif

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 16n 0 2p

* clock to Q between differential zero crossings: Q rises after the edge at 2 ns and falls after 3 ns
let clock = v(ck) - v(ckn)
let output = v(q) - v(qn)
meas tran clk_q_rise TRIG clock VAL=0 RISE=1 TD=1.9n TARG output VAL=0 RISE=1 TD=1.9n
meas tran clk_q_fall TRIG clock VAL=0 RISE=1 TD=2.9n TARG output VAL=0 FALL=1 TD=2.9n

* settled levels: Q low after the edge at 3 ns, high after 4 ns
meas tran q_low AVG v(q) FROM=3.6n TO=4n
meas tran qn_high AVG v(qn) FROM=3.6n TO=4n
meas tran q_high AVG v(q) FROM=4.6n TO=5n
meas tran qn_low AVG v(qn) FROM=4.6n TO=5n

* tail nodes of both latches while the clock runs
meas tran master_tail_low MIN v(xdut.mtail) FROM=0.9n TO=5.5n
meas tran slave_tail_low MIN v(xdut.stail) FROM=0.9n TO=5.5n

let clk_q_ps = 1e12 * max(clk_q_rise, clk_q_fall)
let swing_mv = 1e3 * min(q_high - q_low, qn_high - qn_low)
let tail_node_mv = 1e3 * min(master_tail_low, slave_tail_low)
echo "clk_q_ps = $&clk_q_ps"
echo "swing_mv = $&swing_mv"
echo "tail_node_mv = $&tail_node_mv"

* stopped clock, for benches/edges.py
wrdata dff_hold_buffer.txt clock output
let clock = v(lck) - v(lckn)
let output = v(ql) - v(qnl)
wrdata dff_hold_swing030.txt clock output

* differential conductance of the forced outputs while the slave holds, from two small steps
alter vgq = -0.1775
alter vgqn = -0.1825
op
let hold_plus = i(vgq) - i(vgqn)
alter vgq = -0.1825
alter vgqn = -0.1775
op
let hold_minus = i(vgq) - i(vgqn)

* the same with the tails off, which leaves the loads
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

* clock rate: the listed rates from 1 GHz, which the flip-flop passes with a wide margin, upwards in 0.25 GHz
* steps to 7 GHz, for benches/edges.py, which reads the waveforms with the same counts; a run covers the
* judged window, one more period and half the lowest rate's period, the longest latency that edges.py accepts
destroy all
let first_ghz = 1
let last_ghz = 7
let settle = 4
let window = 4
let ghz = first_ghz
while ghz le last_ghz
  let hz = ghz * 1e9
  let period = 1 / hz
  let stop = 100p + (settle + window + 1) * period + 0.5 / (first_ghz * 1e9)

  * round the end up to a whole picosecond, since the tran line gets it in six digits
  let stop = ceil(stop / 1p) * 1p

  * steps of at most a 25th of a period, since only the times of the edges are judged
  let tmax = period / 25
  alterparam part = 1
  alterparam rate = $&hz
  reset
  tran $&tmax $&stop 0 $&tmax
  let mhz = ghz * 1000
  let clock = v(ck) - v(ckn)
  let data = v(d) - v(dn)
  let output = v(q) - v(qn)
  set file = "dff_clock_{$&mhz}mhz.txt"
  wrdata $file clock data output

  * count the output's zero crossings, each placed between its two samples, over the window's clock periods
  * after settling; Q follows a D that alternates every cycle only with one edge a period, so any other
  * count fails the rate and the rates above it are not run
  let from = 100p + settle * period
  let to = from + window * period
  let last = length(time) - 1
  let before = length(time) - 2
  let flips = abs((output[1,$&last] gt 0) - (output[0,$&before] gt 0))
  let slope = (output[1,$&last] - output[0,$&before]) / (time[1,$&last] - time[0,$&before])
  let crossing = time[0,$&before] - flips * output[0,$&before] / (flips * slope + 1 - flips)
  let edges = mean(flips * (crossing ge from) * (crossing lt to)) * length(flips)
  echo "dff: clock at $&mhz MHz, $&edges output edges in $&window periods after settling"
  if abs(edges - window) gt 0.5
    echo "dff: $&edges output edges at $&mhz MHz where $&window belong, so no higher rate is run"
    destroy all
    break
  end
  destroy all
  let ghz = ghz + 0.25
end
.endc
.end
