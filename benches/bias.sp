* upclat_bias_1 bench: track voltage and the current of a four-unit tail on it

* supplies and the reference current
Vdd VDD 0 {vdd}
Vss VSS 0 0
Iref VDD IREF 50u
Xdut IREF VBN VDD VSS VDD VSS upclat_bias_1

* a four-unit tail of the mirror unit, drain at 0.60 V
Vdrain DRAIN 0 0.6
XMtail DRAIN VBN VSS VSS sg13_lv_nmos w=16u l=0.5u ng=4 m=1

.control
set num_threads=1
op
let vbn_mv = 1e3 * v(vbn)
let itail_ua = -1e6 * i(vdrain)
echo "vbn_mv = $&vbn_mv"
echo "itail_ua = $&itail_ua"
.endc
.end
