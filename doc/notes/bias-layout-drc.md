# DRC failures met while drawing the bias

The first drawings of the bias (layout/bias.py) passed LVS at once but failed the kit's DRC deck, each time on shapes that the script put next to each other and that no single device piece draws. Every failure was fixed in the script, and the drawing as committed has no violation.

| Rule | Where | Cause | Fix |
|---|---|---|---|
| pSD.b (0.31 um) | between PMOS devices of different widths in one row | each device drew its own pSD, 0.4 um beyond its Activ, so neighbours of different heights left pSD notches | one pSD rectangle over each PMOS row |
| Cnt.b (0.18 um) | corners of the substrate ties | the side tie columns started at the bottom tie strip's edge and both drew contacts in the shared corner | the columns start above the strip |
| M1.b (0.18 um) | the same corners | a 0.09 um gap between the strip's Metal1 and the column's | a Metal1 patch joins them |
| LU.a (20 um) | the PMOS mirror row, first floorplan | P+ in the NWell lay more than 20 um from the only ntap, at the top | the PMOS rows sit next to the top ntap once the channels were packed |
| M2.d (0.144 um²) | tracks with one pin under their trunk | a track of zero length was only a via pad | every track is at least 0.5 um long |
| M3.b (0.21 um) | trunks of one net close together | the trunk placer let trunks of the same net lie closer than a pitch | trunks of one net either coincide or keep the pitch |
| M2.b (0.21 um) | tracks with two via pads close together | 0.22 um tracks under 0.29 um pads left notches between pads | tracks are as wide as the pads |
| M1.d (0.09 um²) | the contact column shared by the start-up chain and its cut (xmoff5) | a 0.5 um wide column of 0.16 um Metal1 has 0.08 um² | the column's Metal1 runs 0.05 um past the Activ at both ends, as the chain's inner columns do |

Check with `python3 -m layout.bias`, then `signoff run CONFIG --only drc,lvs -v` on a configuration that lists the bias, and `python3 -m layout.rules build/gds/bias.gds --top bias`.
