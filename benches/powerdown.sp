VDD current with EN low at codes 32 and 255
.include $ROOT/circuits/leyladder.spice
.param vdd=3.3 vref=1.2

* supply and reference through 10 ohms
vdd vdd 0 {vdd}
vref ref 0 {vref}
rref ref vrefh 10

xdut vdd 0 vrefh 0 en d7 d6 d5 d4 d3 d2 d1 d0 vout leyladder
cload vout 0 10p

* EN through 1 kohm with a 2 ns edge: enabled until 2 us, then low
ven ens 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
ren ens en 1k

* code pins through 1 kohm from their own sources: 32 until 20 us, then 255
vd5 d5s 0 {vdd}
vdlow dlows 0 pwl(0 0 20u 0 20.002u {vdd})
rd7 dlows d7 1k
rd6 dlows d6 1k
rd5 d5s d5 1k
rd4 dlows d4 1k
rd3 dlows d3 1k
rd2 dlows d2 1k
rd1 dlows d1 1k
rd0 dlows d0 1k

.control
* no transient fallback for a failed operating point
optran 1 1 1 0 1u 0
save vdd#branch vref#branch v(vout)
tran 5n 40u 0 20n

* average the last 5 us of each code, long after VOUT and the bias lines have settled
meas tran idd32 avg vdd#branch from=15u to=20u
meas tran idd255 avg vdd#branch from=35u to=40u
meas tran iref255 avg vref#branch from=35u to=40u
meas tran vout32 find v(vout) at=20u
meas tran vout255 find v(vout) at=40u

* VDD current alone: the string stays on its reference in power-down
let current32_na = -idd32 * 1e9
let current255_na = -idd255 * 1e9
let current_na = max(current32_na, current255_na)
let reference_ua = -iref255 * 1e6
let vout32_mv = vout32 * 1e3
let vout255_mv = vout255 * 1e3
print current32_na current255_na reference_ua vout32_mv vout255_mv
print current_na
.endc
.end
