whole DAC at codes 32, 85, 128, 170 and 255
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

* code pins through 1 kohm with 2 ns edges, a new code every 4 us
vd7 d7s 0 pwl(0 0 8u 0 8.002u {vdd})
vd6 d6s 0 pwl(0 0 4u 0 4.002u {vdd} 8u {vdd} 8.002u 0 16u 0 16.002u {vdd})
vd5 d5s 0 pwl(0 {vdd} 4u {vdd} 4.002u 0 12u 0 12.002u {vdd})
vd4 d4s 0 pwl(0 0 4u 0 4.002u {vdd} 8u {vdd} 8.002u 0 16u 0 16.002u {vdd})
vd3 d3s 0 pwl(0 0 12u 0 12.002u {vdd})
vd2 d2s 0 pwl(0 0 4u 0 4.002u {vdd} 8u {vdd} 8.002u 0 16u 0 16.002u {vdd})
vd1 d1s 0 pwl(0 0 12u 0 12.002u {vdd})
vd0 d0s 0 pwl(0 0 4u 0 4.002u {vdd} 8u {vdd} 8.002u 0 16u 0 16.002u {vdd})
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
save v(vout) v(ref)
tran 5n 20u 0 20n

* sample each code at the end of its window
meas tran vout32 find v(vout) at=3.95u
meas tran vout85 find v(vout) at=7.95u
meas tran vout128 find v(vout) at=11.95u
meas tran vout170 find v(vout) at=15.95u
meas tran vout255 find v(vout) at=19.95u

* the reference source sets one LSB
meas tran vref_v find v(ref) at=1u
let lsb = vref_v / 256
let error32_lsb = (vout32 - 32 * lsb) / lsb
let error85_lsb = (vout85 - 85 * lsb) / lsb
let error128_lsb = (vout128 - 128 * lsb) / lsb
let error170_lsb = (vout170 - 170 * lsb) / lsb
let error255_lsb = (vout255 - 255 * lsb) / lsb
let errors = abs(vector(5))
let errors[0] = abs(error32_lsb)
let errors[1] = abs(error85_lsb)
let errors[2] = abs(error128_lsb)
let errors[3] = abs(error170_lsb)
let errors[4] = abs(error255_lsb)
let error_lsb = vecmax(errors)
print error32_lsb error85_lsb error128_lsb error170_lsb error255_lsb
print error_lsb
.endc
.end
