buffer offset in unity gain at 0.6 V in
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/buffer.spice
.param vdd=3.3 vref=1.2

* Sparse, since the deck holds no resistor array: KLU found no operating point for one extracted sample
.option sparse

* separate supplies for the bias and the buffer
vdd vdd 0 {vdd}
vbias vdd vddbias 0
vbuffer vdd vddbuffer 0

* input behind the highest source resistance of the tree output, code 168 at ss_hot (make tree-ron):
* the path through eight switches, 26.76 kohm, and the tap's own resistance in the string, 15.13 kohm
vin in 0 0.6
rpath in tap 26.76k
rtap tap inp 15.13k

* enabled: EN tied to the bias's supply
xbias vddbias 0 vddbias vbp vbpc enb bias
xbuffer vddbuffer 0 inp vout vout vbp vbpc enb buffer
cload vout 0 10p

.control
* no transient fallback for a failed operating point
optran 1 1 1 0 1u 0
op

* the row takes the magnitude, so a negative offset can't pass a lone maximum
let signed_offset_mv = (v(vout) - v(inp)) * 1e3
let offset_mv = abs(signed_offset_mv)
let bias_ua = i(vbias) * 1e6
let buffer_ua = i(vbuffer) * 1e6
print signed_offset_mv offset_mv bias_ua buffer_ua
.endc
.end
