# Buffer resized for offset margin

The buffer's offset must reach a yield of 99.99 % at the 2.3 mV stretch bar at every corner, judged from the Gaussian tail of its mean and sigma, Q((2.3 - mean)/sigma) + Q((2.3 + mean)/sigma). With the 0.2 to 0.35 mV of systematic offset that this topology carries, the random sigma must be near 0.5 mV, against 0.795 ± 0.023 mV from the release 0.4 sizes (pair 40/4 um, load 20/10 um). The phase margin must stay at or above 60 degrees at every corner and crossing, the settling within 0.45 us and the current within 95 uA at tt.

## Design

| Device | Release 0.4 | Now | Reason |
|---|---|---|---|
| input pair xmp1, xmp2 | 40/4 um, ng 4 (160 um²) | 112/5.6 um, ng 8 (627 um²) | gm/ID 14 at 27 nA/um, so the pair's gm (43 uS) is twice the load's and its own VT sigma falls to 0.18 mV |
| mirror load xmn1a/b, xmn2a/b | 20/10 um, ng 2 (200 um² a side) | two 12/7 um devices in series a side, ng 2 (168 um² a side) | 14 um long at 0.25 uA/um (gm/ID near 6.7), so the load's share falls with its gm while its gate area, and so its pole, stays small |
| zero resistor xrz | rppd 1/26 um, 6.8 kohm | rppd 1/56 um, 14.6 kohm | puts the left-half-plane zero near 4.4 MHz, whose lead makes up for the lower mirror pole |
| Miller capacitor, tail, second stage | unchanged | unchanged | |

The load's referred VT share is (gm_load/gm_pair) A_VT/sqrt(WL), and its pole is gm_load over its gate capacitance. For a given pole, the load's share therefore falls as its gm/ID falls and as the pair's gm/ID rises, so the load runs at a low gm/ID in a long stack and the pair takes most of the new area. Two limits bound the load. Its gate must stay near 0.85 V, because out1 sits at the second stage's VGS (0.57 V at ss_hot) and the output-side stack leaves saturation above that, which raised the systematic offset to -0.9 mV at ss_hot in attempt 2. Its pole must stay near 2.5 MHz or above, because the mirror's pole and zero leave a slow part in the step response that decays with the mirror pole's time constant (attempt 1). Note that the pair itself has ample headroom: with its n-well at VDD its |VT| is near 1.2 V, so it keeps at least 0.58 V of VSD at 0.15 V in (ss_hot, schematic operating point of Fri Dec 25 20:24 UTC 2026).

The kit's model is limited to 10 um, so each 14 um load device is two 7 um instances in series, each with its own mismatch draw. model/yield_estimate.py finds the segments by name (xmn1a, xmn1b) and weights each segment's error by its share of the stack's current, from the gm, gds and gmb of the operating point. The bottom segment runs in triode, and each segment takes about half.

## Attempts

Each attempt was run with the project's benches on a scratch copy of the checkout that held the attempt's buffer (`signoff sim signoff/leyladder.toml BENCH --corner C --samples 0`, array, tree and drivers extracted, buffer and bias schematic). The offset sigma is the model's (the offset terms of model/yield_estimate.py at tt). The current is the supply bench at tt.

| # | Sizes | Offset sigma, model, tt | Systematic offset, tt and ss_hot | Tail yield at 2.3 mV, ss_hot | Phase margin, ff_cold | Settling, ss_cold | Current, tt | Outcome |
|---|---|---|---|---|---|---|---|---|
| 1 | pair 80/4 um, ng 8 (320 um²); load two 15/10 um devices in series a side, ng 2 (300 um² a side); tail 6 uA; 2.65 pF; 12.0 kohm (rppd 1/46 um) | 0.456 mV | -0.200, -0.307 mV | 99.9993 % | 66.6 deg | 0.615 us | 90.0 uA | settling missed: the mirror pole fell near 1.5 MHz |
| 2 | tail 10 uA (five bias units); pair 100/4 um, ng 10 (400 um²); load two 8/10 um devices in series a side (160 um² a side); 4.37 pF (54 um square); 6.8 kohm | 0.424 mV | -0.372, -0.943 mV | 99.929 % | 70.7 deg | 0.447 us | 94.1 uA | yield missed at ss_hot: the load's gate rose to about 1 V and the output-side stack left saturation |
| 3 (kept) | pair 112/5.6 um, ng 8 (627 um²); load two 12/7 um devices in series a side, ng 2 (168 um² a side); tail 6 uA; 2.65 pF; 14.6 kohm (rppd 1/56 um) | 0.466 mV | -0.226, -0.339 mV | 99.9984 % | 65.5 deg | 0.426 us | 90.0 uA | every aim met |

Runs: attempt 1 on Fri Dec 25 20:16 UTC 2026 and attempt 2 at 20:19 UTC (build/try/attempt.sh, not committed, which runs the stability bench at ff_cold, the settling bench at ss_cold, the buffer bench at the four corners and the supply bench at tt on the scratch copy). Attempt 3 is the committed design, with the runs of runs/buffer_offset.md and runs/yield.md and the stability, settling and supply benches at the four corners started at 19:40 UTC. The tail yield takes the model's sigma at ss_hot (0.460, 0.426 and 0.470 mV; attempt 1's computed at 20:24 UTC) and the nominal offset there.

Before these three, the sizes were scanned on a scratch deck of the buffer and bias alone (loop gain and a 300 mV step with the input behind 10 kohm and 2 pF), which was not committed and whose figures are not quoted here. It showed the two trends that the attempts confirm: a larger or lower-gm/ID load lowers the sigma but slows the settling through the mirror pole, and more tail current lowers the sigma but lifts the load's gate and the systematic offset at ss_hot. It also showed that a larger zero resistor buys phase margin and settling at once up to about 15 kohm.

## Rows with the resized buffer

Every row of the specification was run with the resized buffer at the four corners (schematic buffer and bias, array, tree and drivers extracted, `signoff sim signoff/leyladder.toml BENCH --corner tt,ss_hot,ss_cold,ff_cold`). This is no sign-off: the whole configuration was not run, and the model row at tt only.

| Row | Limit | Worst (where) | Release 0.4 | Run (Fri Dec 25 2026, UTC) |
|---|---|---|---|---|
| INL | at most 0.5 LSB (stretch 0.25) | 0.0845 LSB (ff_cold sample 4) | 0.085 LSB | linearity, 12 samples a corner, in the yield run of 20:01 |
| DNL | at most 0.25 LSB | 0.0313 LSB (ff_cold sample 8) | 0.031 LSB | the same |
| smallest step | at least 0 LSB | 0.983 LSB (ff_cold sample 8) | 0.983 LSB | the same |
| offset | at most 4.7 mV (stretch 2.3) | 1.21 mV (ss_hot sample 10) | 2.10 mV | buffer, 12 samples a corner, the same |
| settling | at most 1.5 us | 0.426 us (ss_cold) | 0.40 us | 19:40 |
| phase margin | at least 55 deg | 65.5 deg (ff_cold, code 32) | 70.8 deg | 19:40 |
| start-up | at most 20 us | 0.76 us (ss_hot) | 0.70 us | 20:32 |
| current | at most 120 uA at tt | 90.0 uA (tt) | 90.0 uA | 19:40 |
| function | at most 2 LSB | 0.104 LSB (ss_hot) | 0.097 LSB | 20:32 |
| model against transistors | at most 1 mV | 0.0143 mV (tt, code 2) | 0.0248 mV | 20:26, `-j 2` |

The model bench ran four ngspice runs at once for part of its 4 min 40 s, because it takes its count from $JOBS (default 4), not from signoff's -j.

## Checks

The stack's shares were checked against the circuit. A 1 mV source in series with one segment's gate, in a scratch copy of the buffer at tt (schematic operating point, Fri Dec 25 20:26 UTC 2026), moved the input-referred offset by 0.1657 mV for the bottom segment (xmn2a) and 0.3138 mV for the top one (xmn2b), where the model's weights, share times gm over the pair's gm, are 0.1659 and 0.3136. The model still lies 5 % under the 600 transistor samples at tt (0.466 against 0.491 ± 0.014 mV), a gap that the shares do not explain and that was not traced further.

Both planted faults of the buffer were regenerated for the new lines and still fail their rows on a patched scratch copy (`patch -p1` of tests/faults/NAME.patch, then `signoff sim`, schematic buffer and bias):

| Fault | Change | Bench and run | Figure |
|---|---|---|---|
| mirror_half_length | both segments of the output-side load stack at 3.5 um in place of 7 um | buffer, four corners, 12 samples, Fri Dec 25 20:14 UTC 2026 | offset 34.1 to 59.2 mV, 48 of 48 samples over 4.7 mV; nominal 35.9 (ss_cold) to 57.5 mV (ss_hot) |
| miller_wrong_node | zero resistor returned to the mirror node in place of out1 | stability at tt and ff_cold, 20:15 UTC | phase margin 15.1 deg (tt) and 17.4 deg (ff_cold), against 55 |

The model's offset moves with the mirror fault from -0.229 to +44.9 mV at tt (`make model-fault`, runs/model_fault.md).

## Trade

The yield, the phase margin and the current aims were met together at every corner, and the settling aim at the four corners. Three things were given up.

- Systematic offset: the load's gate now sits about 0.24 V above the second stage's, so the first stage (59 dB) absorbs -0.23 mV at tt and -0.34 mV at ss_hot, against -0.21 and -0.30 mV before, a little over the 0.2 mV that a 0.53 mV sigma would need. The lower sigma pays for it, and the Gaussian tail gives at least 99.998 % at every corner (runs/yield.md).
- Settling at the crossings: 0.454 us at ff_3v6_cold_wcs, on the tree's schematic without wire loads (runs/crossings.md), just over the 0.45 us aim, where release 0.4 gave 0.401 us. The wcs capacitor and resistor slow the falling step most. On the scratch deck, a zero resistor above 14.6 kohm shortened it by less than 0.01 us.
- Input capacitance: the pair's gate capacitance grows from 0.45 to 1.6 pF a device. The settling bench, which holds the extracted tree in front of the buffer, settles within 0.43 us at the four corners with it.

The devices take 1,590 um² of gate area against 720 um² before (pair 1,254 um², load 336 um²), and the zero resistor 56 um² against 26 um², which is inside the 1,800 um² that the layout budget keeps for the resize.
