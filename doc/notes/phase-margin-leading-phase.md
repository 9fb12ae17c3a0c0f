# Phase margin read from a leading phase

The planted Miller fault (the compensation returned to the mirror node) first passed the phase_margin row with 334 degrees at every corner. measure/phase_margin.py took the margin as 180 degrees plus the unwrapped phase at the unity crossing. With the fault, the loop's phase rises from +19 degrees at 10 Hz to +155 degrees at the 2.75 MHz crossing, and 180 + 155 read as a wide margin, while the loop is only 25 degrees from +180.

The margin is now 180 degrees minus the magnitude of the unwrapped phase at each crossing, so a lead is measured to +180 degrees and a lag past -180 degrees gives a negative margin. Tests with a loop that leads by 150 degrees (30 degrees of margin) and a three-pole loop past -180 degrees were added. The fault now reads 23 to 25 degrees at tt and fails the row, and the design reads 73.8 degrees at tt and 70.6 at ff_cold as before.
