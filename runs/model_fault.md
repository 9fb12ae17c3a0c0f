# Planted mirror fault in the model

The planted fault mirror_half_length (tests/faults/mirror_half_length.patch) draws the output-side device of the buffer's mirror load at half its length. signoff's own fault run must see it fail the offset row. This record shows that the model, which takes the buffer's offset, gain, knee, floor and response from the same block simulation that the model bench runs (benches/model_buffer.sp), moves with it.

Corner tt, bias and buffer drawn from their netlists (the buffer's patched for the fault) and extracted with capacitance, no mismatch. The figures are the buffer's equations, fitted by model/dac.py to the buffer runs as the model bench fits them.

The buffer's output near ground follows (VOUT - VL) (VOUT - floor) = knee^2, VL being its straight part (model/dac.py). With the fault the output is 45.0 mV at 0 V in and higher above it, so the short sweep near ground shows the knee's far side alone, and the knee and floor only shape its low end.

| Figure | Design | With the fault |
|---|---|---|
| offset at 0.6 V (mV) | -0.2262 | 44.62 |
| closed-loop gain | 1.000025 | 0.999598 |
| knee near ground (mV) | 0.97 | 2.306 |
| output floor (mV) | 0.4918 | 0 |
| VOUT at 0 V in, the equations (mV) | 1.162 | 44.98 |
| VOUT at 0 V in, the sweep itself (mV) | 1.162 | 44.96 |
| closed-loop bandwidth (MHz) | 3.154 | 5.09 |
| slew up (V/us) | 2.575 | 3.847 |
| slew down (V/us) | 4.082 | 3.646 |

Command: `make model-fault` (`python3 -m model.fault_record --corner tt`), run Sat Dec 26 02:05 UTC 2026.
This page is written by model/fault_record.py on every run.
