* characteriser test: an RC step that runs to the end
v1 a 0 pwl(0 0 1n 0 1.1n 1)
r1 a b 1k
c1 b 0 100f
.control
set wr_singlescale
set wr_vecnames
tran 1p 2n
echo "point 0"
wrdata waves.txt v(b)
echo "deck done"
quit
.endc
.end
