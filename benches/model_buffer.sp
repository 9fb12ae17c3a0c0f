buffer in unity gain: DC transfer curve, closed-loop response and slew rate, for the model
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/buffer.spice
.param vdd=3.3 vref=1.2

vdd VDD 0 {vdd}

* input behind the tree's path resistance, loaded as in the top level
vin in 0 dc 0.6 ac 1 pulse(0.3 0.9 1u 2n 2n 4u 10u)
rin in INP 20k
cw_tree_out INP 0 20f

* enabled: EN tied to VDD
xbias VDD 0 VDD VBP VBPC ENB bias
xbuffer VDD 0 INP VOUT VOUT VBP VBPC ENB buffer
cw_vout VOUT 0 20f
cload VOUT 0 10p

.control
* no transient fallback for a failed operating point
optran 1 1 1 0 1u 0
* a point of the curve must be good to far below one LSB
option reltol=1e-6 vntol=1e-8
save v(in) v(INP) v(VOUT)

* DC transfer curve over the whole input range, codes 0 to 255 and margin
dc vin 0 1.25 5m
wrdata model_buffer_dc.txt v(INP) v(VOUT)

* closed-loop response at mid-scale
ac dec 40 1k 100meg
let closed = v(VOUT)/v(in)
wrdata model_buffer_ac.txt closed

* a 0.6 V step up and down for the slew rate
tran 1n 10u 0 5n
wrdata model_buffer_step.txt v(VOUT)
rusage time
.endc
.end
