* upclat_xor2_1 bench: delay, swing and tail node over every input, output edge and state

* supplies and bias
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vtail VSSD 0 0
Iref VDD IREF 50u
Xbias IREF VBN VDD VSS VDD VSS upclat_bias_1

* every input pair at CML levels through its own driving buffer, one edge every 1 ns after a 1 ns lead;
* benches/gates.py holds the same schedule (GATES["xor2"]), judges each edge as a case and prints these
* sources (python3 benches/gates.py --sources xor2)
* (A, B) from 0 0: A rises at 1 ns and falls at 2 ns with B at 0, B rises at 3 ns with A at 0,
* A rises at 4 ns with B at 1, B falls at 5 ns and rises at 6 ns with A at 1, A falls at 7 ns with B at 1
* and B falls at 8 ns with A at 0
Va AP 0 PWL(0 {vdd-0.37} 1n {vdd-0.37} 1.02n {vdd} 2n {vdd} 2.02n {vdd-0.37} 4n {vdd-0.37} 4.02n {vdd}
+ 7n {vdd} 7.02n {vdd-0.37})
Van AM 0 PWL(0 {vdd} 1n {vdd} 1.02n {vdd-0.37} 2n {vdd-0.37} 2.02n {vdd} 4n {vdd} 4.02n {vdd-0.37}
+ 7n {vdd-0.37} 7.02n {vdd})
Vb BP 0 PWL(0 {vdd-0.37} 3n {vdd-0.37} 3.02n {vdd} 5n {vdd} 5.02n {vdd-0.37} 6n {vdd-0.37} 6.02n {vdd}
+ 8n {vdd} 8.02n {vdd-0.37})
Vbn BM 0 PWL(0 {vdd} 3n {vdd} 3.02n {vdd-0.37} 5n {vdd-0.37} 5.02n {vdd} 6n {vdd} 6.02n {vdd-0.37}
+ 8n {vdd-0.37} 8.02n {vdd})
Xabuf AP AM A AN VBN VDD VSS VDD VSS upclat_buf_1
Xbbuf BP BM B BN VBN VDD VSS VDD VSS upclat_buf_1

* gate under test (Y = A ^ B), its tail current through Vtail, and a fan-out of two buffers
Xdut A AN B BN Y YN VBN VDD VSSD VDD VSS upclat_xor2_1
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
wrdata xor2_waves.txt in_a in_b v(y) v(yn) v(xdut.tail)

* tail current over the whole walk
meas tran tail AVG i(vtail) FROM=0.5n TO=9n
let itail_ua = 1e6 * tail
echo "itail_ua = $&itail_ua"
.endc
.end
