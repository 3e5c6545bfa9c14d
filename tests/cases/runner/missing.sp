runner case: a deck that forgets one of its figures
v1 a 0 1
r1 a 0 1k
.control
op
echo "level = 1.5"
.endc
.end
