relaxation loop with no DC solution
* The comparator flips its output whenever the capacitor crosses 0.5 V, so no
* operating point exists. ngspice's transient fallback still reports success.
b1 y 0 v = v(m) > 0.5 ? 0 : 1
r0 y x 1k
cx x 0 1p
r1 x m 100k
c1 m 0 100p
.control
PROLOGUE
op
print v(m)
.endc
.end
