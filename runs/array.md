# Drawn resistor array

The array is drawn by layout/ladder.py. Each fine string is split into two halves of 8 units, row k on the left and its point reflection on the right, and a crossover joins the two inner heads. The crossover is a Metal1 stub 1.85 um wide from each inner head into the central channel, a Via1 array of 4 rows by 2 columns, and two legs 0.7 um wide drawn alike on Metal2, Metal3, Metal4 and Metal5 up to a turn above the array. Via2, Via3 and Via4 arrays of the same 4 by 2 cuts join the four metals at both feet. Tap T(16k+8) is labelled on Metal2 at the electrical middle of the crossover, so each of the two middle steps of a fine string carries half of its metal. The coarse resistors keep single Metal2 legs, now 0.3 um wide, which leaves the channel as wide as before. Every figure below comes from the script's own geometry or from the extracted layout, as stated in each table.

Date: Fri Dec 25 00:45 to 00:49 UTC 2026, on build/gds/ladder.gds as `python3 -m layout.ladder --plot` wrote it at 00:45 UTC (MD5 e99439a01ce576cacbf6842843a9940b). The drawing before the change is the one in the previous commit of layout/ladder.py, drawn for these runs to build/gds/trial/ with `python3 -m layout.ladder --output`.

## Area and units

Command: `python3 -m layout.ladder --plot`

| Item | Before | After |
|---|---|---|
| fine, coarse and dummy units | 256, 64, 106 | 256, 64, 106 |
| ring outline (script) | 152.52 x 119.90 um = 18287 um² | 152.52 x 119.90 um = 18287 um² |
| area in LVS (`ladder.area_um2`) | 18303 um² | 18303 um² |
| wiring capacitance in pex (`ladder.wiring_fF`) | 1535 fF | 1979 fF |

The area did not grow. The extra capacitance is that of the stacked legs, and is spread over taps that carry no DC current.

## Series metal

Command: `python3 -m layout.ladder --plot`. Sheet and cut resistance come from the kit's typical interconnect table (sg13g2_typ.itf) and from the high-resistance corner (hrhc) of the kit's Magic extraction rules. Each route is one fine string, one coarse resistor or one junction between strings, and every route of a kind printed the same value.

| Route | Count | Before, typical / high (ohm) | After, typical / high (ohm) | Spread after, typical / high (ohm) |
|---|---|---|---|---|
| fine string | 16 | 41.864 / 59.255 | 11.733 / 17.510 | 0.0000 / 0.0000 |
| coarse resistor | 16 | 44.330 / 62.282 | 56.975 / 77.085 | 0.0000 / 0.0000 |
| junction | 15 | 2.383 / 2.925 | 2.383 / 2.925 | 0.0000 / 0.0000 |
| VREFL strap | 1 | 1.192 / 1.463 | 1.192 / 1.463 | |

The script refuses to write the GDS when any of these spreads reaches 2 ohm at either corner. The coarse resistors gained 12.6 ohm of 41 kohm each, the same in every one, so the section ratios do not move.

The crossover metal on either side of each middle tap is 5.738 + 5.738 ohm typical for every fine string. At the high corner the two sides differ by 0.51 ohm at most (8.854 + 8.341 ohm for T8, 8.541 + 8.654 ohm for T248), because the tap is placed with the typical figures and Metal1 and the vias scale differently from Metal2 to Metal5. That is 0.002 LSB of a fine unit.

## Contacts, metal and total

The extracted rppd carry postsim=1, so the kit's model leaves out its own head resistance and the extracted netlist carries the head contacts as wire resistors. The series metal above is therefore not what the benches simulate: each string also carries the Cont cuts of its heads. The script counts the cuts of each head's contact bar at the kit's cut size and space (0.16 um and 0.18 um, 11 cuts in a 4 um head and 1 in a 0.5 um head) at 15 ohm a cut, the typical Cont figure of sg13g2_typ.itf. The tap-to-tap figure adds the junction metal between the string's end heads and its two tap labels: T(16k) and T(16k+16) sit halfway along the junctions, so a fine string carries half of each (the VREFL strap for string 0) and a coarse resistor the upper half only, and VREFH sits on the end head of string 15.

Commands, on build/gds/ladder.gds as it stood at 08:45 UTC (MD5 a5c0b1cec7c606230e92852e37559ac2): `signoff extract signoff/ladder.toml ladder --to build/array_totals` at Fri Dec 25 08:45:05 UTC 2026, then `python3 -m layout.ladder --output build/array_totals/ladder_script.gds --extracted build/array_totals/ladder.spice` at 08:45:09 UTC. The extracted figure is the resistance between the two tap nodes of the extracted netlist, solved with the section's rppd bodies closed and every other body removed, and is typical metal and contacts.

| Route | Contacts (script) | Metal (script) | Total (script) | Tap to tap (script) | Tap to tap (extracted) |
|---|---|---|---|---|---|
| fine string 0 to 14 | 43.636 ohm | 11.733 ohm | 55.369 ohm | 57.753 ohm | 57.068 ohm |
| fine string 15 | 43.636 ohm | 11.733 ohm | 55.369 ohm | 56.561 ohm | 55.876 ohm |
| coarse resistor 0 to 14 | 120.000 ohm | 56.975 ohm | 176.975 ohm | 178.167 ohm | 177.996 ohm |
| coarse resistor 15 | 120.000 ohm | 56.975 ohm | 176.975 ohm | 176.975 ohm | 176.804 ohm |

Every route of a row printed the same figures, and the extracted figures of a row agree within 0.001 ohm. The script lies 0.685 ohm above the extraction for each fine string and 0.171 ohm for each coarse resistor, because Magic lumps each Metal1 strap with the two head contacts on it (2.747 ohm a strap in the netlist against 2.727 ohm of cuts and about 0.05 ohm of strap in the script). tests/test_array_resistance.py draws the plan into a folder of its own, extracts it with `signoff extract` and holds every route's tap-to-tap total to the extraction within 1 ohm, which is less than one fine head's contact (1.36 ohm) or half a junction (1.19 ohm). A fine string's 57 ohm is 1.4 % of its 4.13 kohm and a coarse resistor's 178 ohm 0.43 % of its 41.3 kohm. Both are the same in every section, so the section ratios and the INL do not move.

## Tap linearity of the extracted array

Command: `signoff sim signoff/ladder.toml taps --corner C --samples 0` for each corner, then `python3 -m measure.taps` on taps.txt in its run folder (build/signoff/ladder.sim.taps/spec/taps/C/). The before figures came from the same bench on the old drawing, through a copy of the configuration pointed at build/gds/trial/. No mismatch, endpoint fit over taps 32 to 255.

| Corner | String current before / after (uA) | INL before (LSB) | INL after (LSB) | DNL before (LSB) | DNL after (LSB) |
|---|---|---|---|---|---|
| tt | 19.756 / 19.888 | 0.08462 (tap 232) | 0.01910 (tap 249) | 0.14823 (tap 248) | 0.01763 (tap 40) |
| ss_hot | 17.823 / 17.931 | 0.07642 (tap 232) | 0.01723 (tap 249) | 0.13386 (tap 248) | 0.01591 (tap 40) |
| ff_cold | 21.883 / 22.045 | 0.09363 (tap 232) | 0.02115 (tap 249) | 0.16402 (tap 248) | 0.01952 (tap 40) |

The largest step is still a middle one of each fine string, now shared equally by the steps into T(16k+8) and T(16k+9) (0.0195 and 0.0194 LSB at ff_cold against -0.0035 LSB for the ordinary steps).

The extracted netlist carries Magic's typical metal at every corner, without a temperature coefficient, so the ss_hot row above has the metal of 27 C. The kit's parasitic resistor model gives aluminium a TC1 of 3.53e-3 /K, which makes the metal 1.35 times higher at 125 C. Scaled by hand, not simulated, the ss_hot DNL would be about 0.021 LSB with that alone, and about 0.033 LSB with the hrhc sheet and cut figures as well.

## Sign-off

Command: `signoff run signoff/ladder.toml -v`, started at 00:46:46 UTC.

| Check | Before | After |
|---|---|---|
| drc | no violation | no violation |
| lvs | 320 devices and 258 ports match | 320 devices and 258 ports match |
| tap_inl, 12 samples at each corner (limit 0.5 LSB) | 0.093 to 0.149 LSB | 0.03806 to 0.08429 LSB, worst at tt sample 4 |
| fault narrow_unit | caught by lvs | caught by lvs (xrf7_3 is W=3.8 in the layout, W=4 in the schematic) |
| last line | SIGNOFF PASS | SIGNOFF PASS ladder: 6 passed; not applicable: lef, rebuilt, goals |

## Other checks on the same drawing

| Command | Result |
|---|---|
| `make layout-rules` | pass, every wide-line space on Metal1 to Metal5 held (worst 0.260 um on Metal1, 0.300 um on Metal2 to Metal5) |
| `python3 -m pytest -q tests/test_gradient.py tests/test_rules.py tests/test_layout_straps.py tests/test_taps_measure.py` | 172 passed |
| `make gradient`, then `--axes x` and `--axes y` | figures unchanged, recorded in "Gradient maps on the drawn array" |

## Not run

The whole DAC was not simulated on this drawing here, so the DNL at the buffer output is not recorded in this file. Metal at 125 C and at the hrhc corner was estimated by hand only, as above.
