power-down from EN falling and wake from EN rising, codes 32 and 255
.include $ROOT/circuits/leyladder.spice
.param vdd=3.3 vref=1.2

* supply, EN's high level and the upper code bits, which alterparam sets for each run
.param supply={vdd} enable={vdd} upper=0

* supply and reference through 10 ohms
vdd vdd 0 {supply}
vref ref 0 {vref}
rref ref vrefh 10

xdut vdd 0 vrefh 0 en d7 d6 d5 d4 d3 d2 d1 d0 vout leyladder
cload vout 0 10p

* EN through 1 kohm with 2 ns edges: high until 2 us, low until 12 us, then high again
* The run starts enabled because the whole DAC's operating point with EN low did not converge
* (doc/notes/powerdown-operating-point.md), so the wake starts from the state that power-down leaves.
ven ens 0 pwl(0 {enable} 2u {enable} 2.002u 0 12u 0 12.002u {enable})
ren ens en 1k

* code pins through 1 kohm: D5 high, the other bits at upper (code 32 or 255)
vd5 d5s 0 {supply}
vdupper dupper 0 {upper * supply}
rd7 dupper d7 1k
rd6 dupper d6 1k
rd5 d5s d5 1k
rd4 dupper d4 1k
rd3 dupper d3 1k
rd2 dupper d2 1k
rd1 dupper d1 1k
rd0 dupper d0 1k

.control
* no transient fallback for a failed operating point
optran 1 1 1 0 1u 0
save v(vout) v(en)

* code 32
tran 5n 42u 0 50n
wrdata wake_code32.txt v(vout) v(en)

* code 255
alterparam upper=1
reset
tran 5n 42u 0 50n
wrdata wake_code255.txt v(vout) v(en)

* code 255 with EN driven to 3.0 V on a 3.6 V supply
alterparam supply=3.6
alterparam enable=3.0
reset
tran 5n 42u 0 50n
wrdata wake_en3v0.txt v(vout) v(en)
.endc
.end
