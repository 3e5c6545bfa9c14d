runner case: a deck whose measure never triggers
v1 a 0 pulse(0 1 10p 10p 10p 100p 1n)
r1 a b 1k
c1 b 0 10f
.control
tran 1p 200p
meas tran rise_time when v(b)=5 rise=1
let rise_ps = -1
echo "rise_ps = $&rise_ps"
.endc
.end
