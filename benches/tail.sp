* upclat_tail_1 bench: output current at two drain voltages and the mirror ratio

* supplies and the row's bias track
Vdd VDD 0 {vdd}
Vss VSS 0 0
Iref VDD IREF 50u
Xbias IREF VBN VDD VSS VDD VSS upclat_bias_1

* one mirror with OUT at 0.60 V and one with OUT at 0.20 V, each fed 50 uA
Iin VDD IIN 50u
Vout OUT 0 0.6
Xdut IIN OUT VBN VDD VSS VDD VSS upclat_tail_1
Iinl VDD IINL 50u
Vlow OUTL 0 0.2
Xlow IINL OUTL VBN VDD VSS VDD VSS upclat_tail_1

.control
set num_threads=1
op
let iout_ua = -1e6 * i(vout)
let iout_low_ua = -1e6 * i(vlow)
let ratio_error_pct = 100 * abs(iout_ua / 200 - 1)
echo "iout_ua = $&iout_ua"
echo "iout_low_ua = $&iout_low_ua"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
