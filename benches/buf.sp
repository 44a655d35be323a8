* upclat_buf_1 bench: swing, delay and tail current

* supplies and bias
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vtail VSSD 0 0
Iref VDD IREF 50u
Xbias IREF VBN VDD VSS VDD VSS upclat_bias_1

* differential source at CML levels, through a driving buffer
Vin INP 0 PULSE({vdd-0.37} {vdd} 100p 20p 20p 480p 1n)
Vinn INN 0 PULSE({vdd} {vdd-0.37} 100p 20p 20p 480p 1n)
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
.endc
.end
