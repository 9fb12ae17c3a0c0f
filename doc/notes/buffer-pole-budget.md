# Buffer pole budget

The buffer is a two-stage Miller amplifier in unity gain into 10 pF. The table gives its poles and zeros at tt, worked out from the small-signal values of an .op of the bias and buffer cells at 0.6 V in (schematic, no mismatch, `show all` in ngspice). The measured phase margin comes from the stability bench at the same corner.

| Item | Expression | Values | Frequency |
|---|---|---|---|
| unity-gain frequency | gm1 / (2 pi Cc) | 33.4 uS, 2.65 pF | 2.0 MHz |
| output pole | gm5 Cc / (2 pi (C1 C2 + Cc (C1 + C2))) | 1.21 mS, C1 0.95 pF, C2 10 pF | 13.2 MHz |
| compensation zero, left half plane | 1 / (2 pi Cc (Rz - 1/gm5)) | Rz 6.8 kohm, 1/gm5 0.83 kohm | 10.0 MHz |
| pole of Rz and C1 | 1 / (2 pi Rz C1) | | 24.6 MHz |
| mirror pole | gm3 / (2 pi Cm) | 28.1 uS, Cm 1.17 pF | 3.8 MHz |
| mirror zero | twice the mirror pole | | 7.6 MHz |

C1 is the gate of the output device (0.84 pF) with the drains on the first-stage output. Cm is the gate capacitance of both load devices (0.56 pF each) with the drain of the input device.

At the measured crossover of 1.8 MHz these give a phase margin of 90 - 7.8 - 25.3 + 13.3 + 10.2 - 4.2 = 76 degrees. The stability bench measures 74.6, 73.8 and 74.5 degrees at codes 32, 128 and 255 (schematic, tt, `signoff sim signoff/leyladder.toml stability --corner tt`).

The output pole lies at 6.6 times the unity-gain frequency, above the 3.5 times that the plan asks. The mirror pole does not meet the plan's 4 times. It lies at 2.1 times, because the long NMOS load (20 um by 10 um, sized for offset) puts 1.1 pF on the mirror node. Its pole-zero pair costs about 12 degrees at crossover, which the margin above absorbs at tt. Shorter load devices would move the mirror pole up but raise the offset sigma, so the load stays as it is while the stability row holds at every corner. The margins at the other corners are in the phase_margin row of the sign-off run.
