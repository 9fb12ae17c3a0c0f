idle supply and reference current at codes 32, 128 and 255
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

* code pins through 1 kohm: 32 until 10 us, 128 until 20 us, then 255
vd7 d7s 0 pwl(0 0 10u 0 10.002u {vdd})
vd6 d6s 0 pwl(0 0 20u 0 20.002u {vdd})
vd5 d5s 0 pwl(0 {vdd} 10u {vdd} 10.002u 0 20u 0 20.002u {vdd})
vd4 d4s 0 pwl(0 0 20u 0 20.002u {vdd})
vd3 d3s 0 pwl(0 0 20u 0 20.002u {vdd})
vd2 d2s 0 pwl(0 0 20u 0 20.002u {vdd})
vd1 d1s 0 pwl(0 0 20u 0 20.002u {vdd})
vd0 d0s 0 pwl(0 0 20u 0 20.002u {vdd})
rd7 d7s d7 1k
rd6 d6s d6 1k
rd5 d5s d5 1k
rd4 d4s d4 1k
rd3 d3s d3 1k
rd2 d2s d2 1k
rd1 d1s d1 1k
rd0 d0s d0 1k

.control
* no transient fallback for a failed operating point
optran 1 1 1 0 1u 0
save vdd#branch vref#branch v(vout)
tran 5n 30u 0 20n

* average the last 2 us of each code
meas tran idd32 avg vdd#branch from=8u to=10u
meas tran iref32 avg vref#branch from=8u to=10u
meas tran idd128 avg vdd#branch from=18u to=20u
meas tran iref128 avg vref#branch from=18u to=20u
meas tran idd255 avg vdd#branch from=28u to=30u
meas tran iref255 avg vref#branch from=28u to=30u

let current32_ua = -(idd32 + iref32) * 1e6
let current128_ua = -(idd128 + iref128) * 1e6
let current255_ua = -(idd255 + iref255) * 1e6
let reference_ua = -iref128 * 1e6
let currents = vector(3)
let currents[0] = current32_ua
let currents[1] = current128_ua
let currents[2] = current255_ua
let current_ua = vecmax(currents)
print current32_ua current128_ua current255_ua reference_ua
print current_ua
.endc
.end
