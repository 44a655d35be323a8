* a tie without its area
.subckt ties VNW VDD
RR1 VNW VDD ntap1 P=3.12e-06
.ends
