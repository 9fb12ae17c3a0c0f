# Planted mirror fault in the model

The planted fault mirror_half_length (tests/faults/mirror_half_length.patch) draws the output-side device of the buffer's mirror load at half its length. signoff's own fault run must see it fail the offset row. This record shows that the model, which takes the buffer's DC transfer curve and response from the same block simulation that the model bench runs (benches/model_buffer.sp), moves with it.

Corner tt, bias and buffer schematic, no mismatch. The figures are read by model/bench.py from the buffer runs, as the model bench reads them.

| Figure | Design | With the fault |
|---|---|---|
| offset at 0.6 V (mV) | -0.2102 | 56.98 |
| gain, 0.15 to 1.195 V | 1 | 0.9991 |
| VOUT at code 0 (mV) | 1.185 | 57.59 |
| closed-loop bandwidth (MHz) | 2.433 | 3.688 |
| slew up (V/us) | 2.145 | 3.813 |
| slew down (V/us) | 2.02 | 2.053 |

Command: `make model-fault` (`python3 -m model.fault_record --corner tt`), run Fri Dec 25 03:53 UTC 2026.
This page is written by model/fault_record.py on every run.
