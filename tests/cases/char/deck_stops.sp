* characteriser test: a deck that quits before its end
v1 a 0 pwl(0 0 1n 0 1.1n 1)
r1 a b 1k
c1 b 0 100f
.control
tran 1p 2n
echo "point 0"
quit
echo "deck done"
.endc
.end
