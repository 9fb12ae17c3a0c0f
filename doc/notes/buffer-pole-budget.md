# Buffer pole budget

The buffer is a two-stage Miller amplifier in unity gain into 10 pF. The table gives its poles and zeros at tt for the sizes of release 0.5 (input pair 112/5.6 um, mirror load of two 12/7 um devices in series a side, 2.65 pF with 14.6 kohm), worked out from the small-signal values of an .op of the bias and buffer cells at 0.6 V in (schematic, no mismatch, Fri Dec 25 20:23 UTC 2026). The measured phase margin comes from the stability bench at the same corner.

| Item | Expression | Values | Frequency |
|---|---|---|---|
| unity-gain frequency, mirror pole ignored | gm1 / (2 pi Cc) | 42.9 uS, 2.65 pF | 2.58 MHz |
| output pole | gm5 Cc / (2 pi (C1 C2 + Cc (C1 + C2))) | 1.21 mS, C1 1.0 pF, C2 10 pF | 13.0 MHz |
| compensation zero, left half plane | 1 / (2 pi Cc (Rz - 1/gm5)) | Rz 14.6 kohm, 1/gm5 0.83 kohm | 4.4 MHz |
| pole of Rz and C1 | 1 / (2 pi Rz C1) | | 10.9 MHz |
| mirror pole | gm3 / (2 pi Cm) | 20.6 uS, Cm 1.15 pF | 2.85 MHz |
| mirror zero | twice the mirror pole | | 5.7 MHz |

C1 is the gate of the output device (0.84 pF) with the drains on the first-stage output. gm3 is the stack's gm, each segment's gm weighted by its share of the stack's current (model/yield_estimate.py), and Cm is the gate capacitance of the four load segments (0.32 pF for each bottom segment, 0.23 pF for each top one) with the drain of the input device.

At the measured crossover of 2.23 MHz these give a phase margin of 90 - 9.7 - 11.6 + 27.0 - 38.0 + 21.4 = 79 degrees. The stability bench measures 70.9, 70.7 and 71.4 degrees at codes 32, 128 and 255 (schematic buffer and bias, `signoff sim signoff/leyladder.toml stability --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2`, Fri Dec 25 19:40 UTC 2026). The hand sum lies 8 degrees above the bench. The table leaves out the stacks' inner nodes (near 37 MHz by hand, about 3 degrees at crossover), the tail node and the junction capacitances, and the rest of the gap was not broken down.

The output pole lies at 5.8 times the crossover, above the 3.5 times that the plan asks. The mirror pole does not meet the plan's 4 times: it lies at 1.3 times the crossover, because the load runs at low gm/ID for offset and its 14 um stacks put 1.1 pF on the mirror node. Its pole and zero cost 17 degrees at crossover. The zero resistor pays for them: at 14.6 kohm it places the left-half-plane zero at 4.4 MHz, which gives 27 degrees back, where the release 0.4 value of 6.8 kohm placed it near 10 MHz. The worst margin over the four corners is 65.5 degrees (ff_cold, code 32), and over the crossings 63.6 degrees (sf_3v0_hot_bcs, code 255, runs/crossings.md).

The mirror pole also sets the settling. Its pole and zero leave a slow part in the step response that decays with the mirror pole's time constant, near 60 ns here. With a load of 2.25 times the release 0.4 area (attempt 1 in doc/notes/buffer-offset-margin.md, mirror pole near 1.5 MHz) the settling at ss_cold took 0.62 us. With the sizes above it takes 0.43 us.
