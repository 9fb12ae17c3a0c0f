settling of a code 64 to 128 step and back into 10 pF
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

* code pins through 1 kohm with 2 ns edges: 64 -> 128 at 1 us, back at 4 us
vd7 d7s 0 pwl(0 0 1u 0 1.002u {vdd} 4u {vdd} 4.002u 0)
rd7 d7s d7 1k
vd6 d6s 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 4u 0 4.002u {vdd})
rd6 d6s d6 1k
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
tran 1n 7u 0 5n
wrdata settling.txt v(vout)
.endc
.end
