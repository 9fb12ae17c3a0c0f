# Wake fault counted as a crash

The planted fault wake_clamp_wrong_line gates the start-up sense node's clamp from ENI, so the DAC never leaves the zero-current state when EN rises. It was first written with fails = "spec:wake". The wake bench prints its wake time only when VOUT ends within 7 mV of code x VREFH / 256, so with the fault it printed none and its post-processing ended with exit status 1.

`.ci/run` of commit c3d669c (Dec 25 2026, 21:08 UTC) ended in SIGNOFF FAIL on the whole DAC: "no item of spec:wake went from pass to fail (error wake: 4 of 4 runs gave no value)". signoff takes a planted fault as caught only when an item turns from a pass into a failing value, and counts a row without a figure as a crash, which is no catch. It also keeps no figure of a post step that exits with an error, so the fall and peak figures of the faulty run were lost as well.

## Fix

measure/wake.py now also prints level_mv, the largest |VOUT - code x VREFH / 256| at the end of each case (the mean of the last 2 % of the run, as the start-up bench takes its final level), and ends with exit status 0 once its traces were read. A time that could not be taken is still not printed, so a DAC that never wakes leaves the wake row without a figure, and the run fails on it as before. The new row wake_level (at most 7 mV at every corner, the project's own) gives such a DAC a failing value, and the fault is judged on it. A trace that cannot be read still ends the script with status 1.

`signoff run signoff/leyladder.toml --only faults -j 6` (Dec 25 2026, 21:38 to 22:06 UTC, schematic bias and buffer, extracted array, tree and drivers) then caught all three faults: wake_clamp_wrong_line by wake_level at 1195.31 mV (tt, code 255, 4 of 4 values outside), miller_wrong_node by phase_margin at 12.14 deg (ss_hot), mirror_half_length by offset at 58.17 mV (ss_hot sample 8).
