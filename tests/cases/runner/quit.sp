runner case: a deck that prints its figure and exits with 3
v1 a 0 1
r1 a 0 1k
.control
op
echo "level = 1.5"
quit 3
.endc
.end
