* a relaxation loop without delay: no time step resolves it (the transient time-step floor stops it)
B1 b 0 V = v(c) > 0 ? -1 : 1
R1 b c 1k
C1 c 0 1p
.control
tran 1p 10n uic
echo "RES done"
.endc
.end
