runner case: a deck that prints two figures
v1 a 0 pulse(0 1 10p 10p 10p 100p 1n)
r1 a b 1k
c1 b 0 10f
.control
tran 1p 200p
meas tran rise_time when v(b)=0.5 rise=1 > /dev/null
let rise_ps = rise_time*1e12
echo "rise_ps = $&rise_ps"
echo "level = 1.5"
.endc
.end
