* a node that must equal the opposite of its own sign: no operating point (Newton limit, no stepping)
B1 b 0 V = v(b) > 0 ? -1 : 1
R1 b 0 1k
.options gminsteps=0 srcsteps=0
.control
optran 0 0 0 1n 10n 0
op
echo "RES done"
.endc
.end
