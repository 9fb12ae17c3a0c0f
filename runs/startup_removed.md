# Start-up with the start-up path removed

The bias cell is a self-biased mirror with a second, dead state at zero current. This run shows that the start-up path is what takes it out of that state.

A copy of the project was made outside the repository, and the thirteen start-up devices (xms1a to xms1j, xms2, xms3 and xms4) were deleted from its circuits/bias.spice. Nothing else was changed. The start-up bench was then run on the copy at tt (schematic, no mismatch).

Command, in the copy: `signoff sim signoff/leyladder.toml startup --corner tt`

Date: Thu Dec 24 22:23 UTC 2026 (the bench with its 10 ns step limit on the fast ramp; an earlier run with a 20 ns limit gave the same levels)

| Ramp | VOUT at the end of the run | Expected (code 192) |
|---|---|---|
| 1 us | 79.84 mV at 41 us | 900 mV |
| 100 us | 79.88 mV at 140 us | 900 mV |

measure/startup.py stopped with "VOUT ends at 79.84 mV, more than 7 mV from the expected 900.00 mV" and printed `ready_us = nan`, so the startup row was not met ("not measured: 1 of 1 runs gave no value"). With the bias dead, the buffer has no tail or output current and VOUT stays near 80 mV whatever the code. The same bench on the design as it stands is in the startup row of the sign-off run.
