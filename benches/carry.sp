carry glitch of the code 127 to 128 step and back into 10 pF
.include $ROOT/circuits/leyladder.spice
.param vdd=3.3 vref=1.2

* supply and reference through 10 ohms
vdd vdd 0 {vdd}
vref ref 0 {vref}
rref ref vrefh 10

xdut vdd 0 vrefh 0 en d7 d6 d5 d4 d3 d2 d1 d0 vout leyladder
cload vout 0 10p

* enabled: EN follows VDD through 1 kohm
ren vdd en 1k

* code pins through 1 kohm with 2 ns edges: 127 -> 128 at 1 us, back at 5 us
vhigh highs 0 pwl(0 0 1u 0 1.002u {vdd} 5u {vdd} 5.002u 0)
vlow lows 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 5u 0 5.002u {vdd})
rd7 highs d7 1k
rd6 lows d6 1k
rd5 lows d5 1k
rd4 lows d4 1k
rd3 lows d3 1k
rd2 lows d2 1k
rd1 lows d1 1k
rd0 lows d0 1k

.control
* no transient fallback for a failed operating point
optran 1 1 1 0 1u 0
save v(vout)
* The glitch lasts tens of nanoseconds, so the step is held to 1 ns, five times finer than the settling bench's.
tran 0.5n 9u 0 1n
wrdata carry.txt v(vout)
.endc
.end
