* upclat_mux2_1 bench: delay, swing and tail node over every input, output edge and state

* supplies and bias
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vtail VSSD 0 0
Iref VDD IREF 50u
Xbias IREF VBN VDD VSS VDD VSS upclat_bias_1

* every input pair at CML levels through its own driving buffer, one edge every 1 ns after a 1 ns lead;
* benches/gates.py holds the same schedule (GATES["mux2"]), judges each edge as a case and prints these
* sources (python3 benches/gates.py --sources mux2)
* (A, B, S) from 0 0 0: each of the 24 edges turns one pair over, every 1 ns from 1 ns, so that each
* input turns over once in each direction in each of the four states of the other two
Va AP 0 PWL(0 {vdd-0.37} 1n {vdd-0.37} 1.02n {vdd} 2n {vdd} 2.02n {vdd-0.37} 4n {vdd-0.37} 4.02n {vdd}
+ 5n {vdd} 5.02n {vdd-0.37} 8n {vdd-0.37} 8.02n {vdd} 9n {vdd} 9.02n {vdd-0.37} 11n {vdd-0.37} 11.02n {vdd}
+ 20n {vdd} 20.02n {vdd-0.37})
Van AM 0 PWL(0 {vdd} 1n {vdd} 1.02n {vdd-0.37} 2n {vdd-0.37} 2.02n {vdd} 4n {vdd} 4.02n {vdd-0.37}
+ 5n {vdd-0.37} 5.02n {vdd} 8n {vdd} 8.02n {vdd-0.37} 9n {vdd-0.37} 9.02n {vdd} 11n {vdd} 11.02n {vdd-0.37}
+ 20n {vdd-0.37} 20.02n {vdd})
Vb BP 0 PWL(0 {vdd-0.37} 3n {vdd-0.37} 3.02n {vdd} 6n {vdd} 6.02n {vdd-0.37} 10n {vdd-0.37} 10.02n {vdd}
+ 12n {vdd} 12.02n {vdd-0.37} 13n {vdd-0.37} 13.02n {vdd} 15n {vdd} 15.02n {vdd-0.37} 18n {vdd-0.37}
+ 18.02n {vdd} 23n {vdd} 23.02n {vdd-0.37})
Vbn BM 0 PWL(0 {vdd} 3n {vdd} 3.02n {vdd-0.37} 6n {vdd-0.37} 6.02n {vdd} 10n {vdd} 10.02n {vdd-0.37}
+ 12n {vdd-0.37} 12.02n {vdd} 13n {vdd} 13.02n {vdd-0.37} 15n {vdd-0.37} 15.02n {vdd} 18n {vdd}
+ 18.02n {vdd-0.37} 23n {vdd-0.37} 23.02n {vdd})
Vs SP 0 PWL(0 {vdd-0.37} 7n {vdd-0.37} 7.02n {vdd} 14n {vdd} 14.02n {vdd-0.37} 16n {vdd-0.37} 16.02n {vdd}
+ 17n {vdd} 17.02n {vdd-0.37} 19n {vdd-0.37} 19.02n {vdd} 21n {vdd} 21.02n {vdd-0.37} 22n {vdd-0.37}
+ 22.02n {vdd} 24n {vdd} 24.02n {vdd-0.37})
Vsn SM 0 PWL(0 {vdd} 7n {vdd} 7.02n {vdd-0.37} 14n {vdd-0.37} 14.02n {vdd} 16n {vdd} 16.02n {vdd-0.37}
+ 17n {vdd-0.37} 17.02n {vdd} 19n {vdd} 19.02n {vdd-0.37} 21n {vdd-0.37} 21.02n {vdd} 22n {vdd}
+ 22.02n {vdd-0.37} 24n {vdd-0.37} 24.02n {vdd})
Xabuf AP AM A AN VBN VDD VSS VDD VSS upclat_buf_1
Xbbuf BP BM B BN VBN VDD VSS VDD VSS upclat_buf_1
Xsbuf SP SM S SN VBN VDD VSS VDD VSS upclat_buf_1

* gate under test (Y = S ? B : A), its tail current through Vtail, and a fan-out of two buffers
Xdut A AN B BN S SN Y YN VBN VDD VSSD VDD VSS upclat_mux2_1
Xload1 Y YN L1 L1N VBN VDD VSS VDD VSS upclat_buf_1
Xload2 Y YN L2 L2N VBN VDD VSS VDD VSS upclat_buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* steps of at most 5 ps; against 2 ps the figures move by less than 0.1 ps and 0.5 mV
tran 1p 25n 0 5p

* input pair differences, both outputs and the tail node, for benches/gates.py
let in_a = v(a) - v(an)
let in_b = v(b) - v(bn)
let in_s = v(s) - v(sn)
wrdata mux2_waves.txt in_a in_b in_s v(y) v(yn) v(xdut.tail)

* tail current over the whole walk
meas tran tail AVG i(vtail) FROM=0.5n TO=25n
let itail_ua = 1e6 * tail
echo "itail_ua = $&itail_ua"
.endc
.end
