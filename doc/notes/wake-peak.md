# VOUT peak when EN rises

With the first power-down design, VOUT overshot its final level by 0.1 to 1.25 V when EN rose (1244.8 mV at code 32, tt, where the level is 150 mV) and came back within 50 mV after 37 to 104 ns. A converter that samples its reference soon after EN rises would see the peak.

## Cause

In power-down the first stage's output out1 is held at VSS. When EN rises, the start-up path pulls VBP to about 1.3 V and VBPC to about 0.3 V (tt), so the tail and the second stage's source both carry about nine times their current for some 20 ns, and the loop takes about 0.5 us to bring them back. The first stage can only lift out1 once VOUT has passed its input, and out1 must rise from VSS to the output device's gate voltage (0.62 V at tt) before the output device takes the source's current. VOUT rises at the source's current into 10 pF, out1 at the tail's current into the Miller capacitor, and both currents come from the same VBP and VBPC, so the ratio of the two slew rates (about 2.4) does not depend on the bias. VOUT therefore overshoots by roughly 2.4 times out1's climb whatever the start-up kick does, which the attempts on the kick below bear out.

## Fix

out1 is now lifted for a short time after EN rises, so the first stage brings it down onto its level from above. The loop is then under the Miller capacitor's control as VOUT comes up, as in any step from a low code. A local inverter in the buffer makes wake from ENB, and ENB charges a node hold through 200 kohm onto 1 pF. A 2 um NMOS (drain on wake, gate on hold, source on out1) then does two jobs. In power-down wake is at VSS and hold at VDD, so the device clamps out1 to VSS as the old switch did. When EN rises, wake goes high at once while hold falls with a time constant of 0.2 us, so the device lifts out1 to 1.4 to 1.9 V and lets it follow hold down. Enabled, its gate is at VSS and it is off.

A static pull-up on out1 in power-down was tried first and removed the peak as well, but it leaks from out1 through the input pair (out1 above the input by more than a threshold) into the mirror's diode: 46 uA with EN low at code 32. The lift must therefore happen only at wake.

The window must last until the bias has settled. With 52 kohm and 0.25 pF the peak was still 356 mV over the level at tt and 656 mV at ss_cold.

## Attempts

Probe outside signoff: bias and buffer alone from their schematics, input behind 40 kohm with 0.5 pF, 10 pF load, EN through 1 kohm with 2 ns edges (high until 2 us, low until 12 us), one ngspice thread, same kit corners and options as the benches. Overshoot is the peak after EN rises less the final level. Codes 32 and 255 are inputs of 0.15 V and 1.1953 V.

| Attempt | Change | Corner | Overshoot, code 32 / 255 (mV) | Wake (us) | VDD current, EN low (nA) |
|---|---|---|---|---|---|
| base | as merged | tt | 1054.2 / 291.2 | 0.43 / 0.41 | 0.48 |
| k1 | xms2 and xms3 0.5 um by 10 um (from 1 by 1) | tt | 520.5 / 0.0 | 0.55 / 0.49 | 0.48 |
| k2 | xms2 and xms3 0.5 um by 40 um | tt | 447.6 / 0.0 | 1.14 / 1.08 | 0.48 |
| p1 | out1 pulled up in power-down by a 1 um NMOS from VDD, gate ENB | tt | 1.8 / 2.0 | 1.00 / 0.70 | 46464 / 1255 |
| p2 | lift with 200 kohm and 1 pF, 2 um device, k1's start-up | tt | 1.7 / 2.3 | 1.11 / 1.11 | 0.47 |
| p3 | p2 with the merged start-up | tt | 1.7 / 2.1 | 0.88 / 0.81 | 0.47 |
| r1 | lift with 52 kohm and 0.25 pF, 2 um | tt, ss_cold | 356.2 / 19.5, 656.3 / 86.3 | 0.43 to 0.46 | 0.47, 0.35 |
| r2 | lift with 21 kohm and 0.15 pF, 2 um | tt, ss_cold | 903.9 / 176.4, 973.2 / 254.6 | 0.40 to 0.47 | 0.48, 0.35 |
| r4 | lift with 52 kohm and 0.25 pF, 1 um | tt, ss_cold | 625.8 / 107.6, 796.3 / 150.7 | 0.43 to 0.46 | 0.47, 0.35 |
| kr1 | r1 with k1's start-up | tt, ss_cold | 24.0 / 0.0, 245.4 / 0.0 | 0.45 to 0.55 | 0.47, 0.35 |
| kr4 | r4 with k1's start-up | tt, ss_cold | 155.7 / 0.0, 318.6 / 0.0 | 0.44 to 0.56 | 0.47, 0.35 |
| r3 | lift with 200 kohm and 1 pF, 1 um | tt, ss_hot, ss_cold, ff_cold | at most 4.5 / 6.3 (ff_cold) | 0.58 to 0.95 | 0.47 to 2.65 |
| w2 | r3 with a 2 um device (taken) | tt, ss_hot, ss_cold, ff_cold | at most 4.6 / 6.3 (ff_cold) | 0.68 to 1.05 | 0.35 to 2.67 |

A weaker kick alone leaves most of the peak at code 32, as the cause predicts. It removes the peak at code 255, where VOUT has far to climb before out1 must turn. The weak kick shortens the window that the lift needs but not enough at ss_cold, so the start-up path was left as it was, and the bias netlist is unchanged.

At the lowest codes VOUT still rises by some tens of millivolts during the kick, before out1 has been lifted. At code 1 (4.7 mV input, final level 1.2 to 3.6 mV) the overshoot was 41.8, 51.2, 62.0 and 35.9 mV at tt, ss_hot, ss_cold and ff_cold with the 1 um device (r3) and 28.6, 34.1, 33.8 and 25.4 mV with the 2 um device (w2), which is why the 2 um device was taken. The benches do not run code 1.

## Whole DAC

Same views as runs/powerdown.md (extracted array, tree and drivers, schematic bias and buffer), `signoff sim signoff/leyladder.toml BENCH --corner C -j 1`, Fri Dec 25 2026.

With the 1 um device (r3), one wake run at tt (started 20:38 UTC) gave peaks of 150.45, 1195.6 and 1195.6 mV against levels of 149.76, 1194.9 and 1194.9 mV and wakes of 0.78 to 0.91 us, and the start-up bench at tt gave 0.334 us and 899.66 mV, as before.

With the 2 um device (the design, runs started from 20:41 UTC):

| Corner | Overshoot, worst case (mV) | Wake, slowest case (us) | Fall, slowest case (us) | Start-up (us) | VDD current, EN low (nA) |
|---|---|---|---|---|---|
| tt | 0.7 | 1.00 | 2.361 | 0.334 | 0.306 |
| ss_hot | 0.1 | 1.06 | 4.035 | 0.700 | 2.790 |
| ss_cold | 0.3 | 1.46 | 2.054 | 0.358 | not run |
| ff_cold | 2.0 | 0.92 | 1.446 | 0.141 | not run |

Before the change the same benches gave overshoots of 0.1 to 1.25 V, wakes of 0.20 to 0.61 us and falls of up to 4.022 us (ss_hot). The start-up bench's final levels were 899.59 to 899.73 mV, the same as before. The buffer, stability and supply benches at tt gave -0.210 mV of offset, 73.96 degrees and 90.01 uA, unchanged. The planted fault tests/faults/wake_clamp_wrong_line.patch, applied to a copy of the tree, left VOUT at 0 mV after EN rose, so the wake bench printed no wake time at tt and the wake row had no figure.

The bias netlist is unchanged. The change sits in the buffer's power-down group: the inverter (xmwake1, xmwake2), the RC (xrhold, xchold) and xmoff1, which moved from out1 to VSS with gate ENB (1 um) to wake to out1 with gate hold (2 um).

With the buffer and bias extracted (release 0.6 sign-off run, `.ci/run` of d487140, Dec 26 2026 01:45 UTC), the largest overshoot after EN rises is 3.1 mV, at ff_cold and code 32, against 2.4 mV on the schematics; the other corners stay at 2.2 mV or less.
