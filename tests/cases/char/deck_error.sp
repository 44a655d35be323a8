* characteriser test: a measure that fails
v1 a 0 pwl(0 0 1n 0 1.1n 1)
r1 a b 1k
c1 b 0 100f
.control
tran 1p 2n
meas tran late find v(b) at=5n
echo "point 0"
echo "deck done"
quit
.endc
.end
