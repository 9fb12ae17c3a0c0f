start-up from every node at zero, VDD ramps of 1 us and 100 us, code 192
.include $ROOT/circuits/leyladder.spice
.param vdd=3.3 vref=1.2 ramp=1u

* supply ramp from 0 V, reference through 10 ohms
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vref ref 0 {vref}
rref ref vrefh 10

xdut vdd 0 vrefh 0 en d7 d6 d5 d4 d3 d2 d1 d0 vout leyladder
cload vout 0 10p

* enabled from the start: EN follows the supply ramp through 1 kohm
ren vdd en 1k

* code 192: D7 and D6 follow the supply through 1 kohm
rd7 vdd d7 1k
rd6 vdd d6 1k
rd5 d5 0 1k
rd4 d4 0 1k
rd3 d3 0 1k
rd2 d2 0 1k
rd1 d1 0 1k
rd0 d0 0 1k

.control
* no transient fallback for a failed operating point
optran 1 1 1 0 1u 0
save v(vout)

* fast ramp, 40 us after its end
* A 20 ns step limit stopped at ff_cold with 'timestep too small' while the tree's path turns on.
tran 10n 41u 0 10n uic
wrdata startup_1us.txt v(vout)

* slow ramp, 40 us after its end
alterparam ramp=100u
reset
tran 10n 140u 0 50n uic
wrdata startup_100us.txt v(vout)
.endc
.end
