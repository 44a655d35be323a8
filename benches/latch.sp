* upclat_latch_1 bench: swing, clock-to-Q, tail current, tail node and hold

* supplies and bias
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vtail VSSD 0 0
Iref VDD IREF 50u
Xbias IREF VBN VDD VSS VDD VSS upclat_bias_1

* clock and data at CML levels, each through a driving buffer
* CK is high to 1 ns, low to 7 ns (hold against D going low at 1.5 ns), high to 8 ns, low to 9.5 ns and high to 10.5 ns
Vck CKP 0 PWL(0 {vdd} 1n {vdd} 1.02n {vdd-0.37} 7n {vdd-0.37} 7.02n {vdd} 8n {vdd} 8.02n {vdd-0.37} 9.5n {vdd-0.37} 9.52n {vdd} 10.5n {vdd} 10.52n {vdd-0.37})
Vckn CKM 0 PWL(0 {vdd-0.37} 1n {vdd-0.37} 1.02n {vdd} 7n {vdd} 7.02n {vdd-0.37} 8n {vdd-0.37} 8.02n {vdd} 9.5n {vdd} 9.52n {vdd-0.37} 10.5n {vdd-0.37} 10.52n {vdd})
Vd DP 0 PWL(0 {vdd} 1.5n {vdd} 1.52n {vdd-0.37} 8.5n {vdd-0.37} 8.52n {vdd})
Vdn DM 0 PWL(0 {vdd-0.37} 1.5n {vdd-0.37} 1.52n {vdd} 8.5n {vdd} 8.52n {vdd-0.37})
Xckbuf CKP CKM CK CKN VBN VDD VSS VDD VSS upclat_buf_1
Xdbuf DP DM D DN VBN VDD VSS VDD VSS upclat_buf_1

* latch under test, its tail current through Vtail, and a fan-out of two buffers
Xdut D DN CK CKN Q QN VBN VDD VSSD VDD VSS upclat_latch_1
Xload1 Q QN L1 L1N VBN VDD VSS VDD VSS upclat_buf_1
Xload2 Q QN L2 L2N VBN VDD VSS VDD VSS upclat_buf_1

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

.control
set num_threads=1
tran 1p 11n

* stored difference after 5 ns of hold against opposing data
let clock = v(ck) - v(ckn)
let output = v(q) - v(qn)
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
.endc
.end
