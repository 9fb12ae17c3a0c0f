# Planted mirror fault in the model

The planted fault mirror_half_length (tests/faults/mirror_half_length.patch) draws the output-side device of the buffer's mirror load at half its length. signoff's own fault run must see it fail the offset row. This record shows that the model, which takes the buffer's offset, gain, knee, floor and response from the same block simulation that the model bench runs (benches/model_buffer.sp), moves with it.

Corner tt, bias and buffer schematic, no mismatch. The figures are the buffer's equations, fitted by model/dac.py to the buffer runs as the model bench fits them.

The buffer's output near ground follows (VOUT - VL) (VOUT - floor) = knee^2, VL being its straight part (model/dac.py). With the fault the output is 45.2 mV at 0 V in and higher above it, so the short sweep near ground shows the knee's far side alone, and the knee and floor only shape its low end.

| Figure | Design | With the fault |
|---|---|---|
| offset at 0.6 V (mV) | -0.2293 | 44.87 |
| closed-loop gain | 1.000026 | 0.9995901 |
| knee near ground (mV) | 0.9684 | 2.307 |
| output floor (mV) | 0.475 | 0 |
| VOUT at 0 V in, the equations (mV) | 1.148 | 45.23 |
| VOUT at 0 V in, the sweep itself (mV) | 1.148 | 45.21 |
| closed-loop bandwidth (MHz) | 3.272 | 5.518 |
| slew up (V/us) | 2.711 | 3.874 |
| slew down (V/us) | 3.562 | 3.104 |

Command: `make model-fault` (`python3 -m model.fault_record --corner tt`), run Fri Dec 25 20:16 UTC 2026.
This page is written by model/fault_record.py on every run.
