# Planted mirror fault in the model

The planted fault mirror_half_length (tests/faults/mirror_half_length.patch) draws the output-side device of the buffer's mirror load at half its length. signoff's own fault run must see it fail the offset row. This record shows that the model, which takes the buffer's offset, gain, knee, floor and response from the same block simulation that the model bench runs (benches/model_buffer.sp), moves with it.

Corner tt, bias and buffer schematic, no mismatch. The figures are the buffer's equations, fitted by model/dac.py to the buffer runs as the model bench fits them.

The buffer's output near ground follows (VOUT - VL) (VOUT - floor) = knee^2, VL being its straight part (model/dac.py). With the fault the output is 57.6 mV at 0 V in and higher above it, so the short sweep near ground shows the knee's far side alone, and the knee and floor only shape its low end.

| Figure | Design | With the fault |
|---|---|---|
| offset at 0.6 V (mV) | -0.2149 | 56.97 |
| closed-loop gain | 1.000017 | 0.999158 |
| knee near ground (mV) | 1.305 | 2.722 |
| output floor (mV) | 0 | 0 |
| VOUT at 0 V in, the equations (mV) | 1.197 | 57.61 |
| VOUT at 0 V in, the sweep itself (mV) | 1.185 | 57.59 |
| closed-loop bandwidth (MHz) | 2.433 | 3.688 |
| slew up (V/us) | 2.145 | 3.813 |
| slew down (V/us) | 2.02 | 2.053 |

Command: `make model-fault` (`python3 -m model.fault_record --corner tt`), run Fri Dec 25 08:57 UTC 2026.
This page is written by model/fault_record.py on every run.
