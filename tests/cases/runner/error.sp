runner case: a deck that names a subcircuit nobody defines
v1 a 0 1
x1 a 0 nosuchcell
.control
op
echo "level = 1.5"
.endc
.end
