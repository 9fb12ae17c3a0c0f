# First checks of the drawn buffer

The first complete drawing of the buffer failed LVS and DRC on five causes, each fixed in layout/buffer.py or layout/mos.py before the layout passed both (runs/buffer_layout.md).

## Dummies counted as devices

The pair's dummy fingers shared the end columns of their rows, so their source and drain sat on tail while their gates sat on VDD, and the load's dummies sat on mirror and out1 with their gates on VSS. LVS drops a dummy only when all its terminals share one net, so it counted two PMOS and two NMOS devices more than the netlist holds. Tying each dummy's gate to its column would have put about 300 um² of gate on the tail node and 84 um² on the mirror node. Each dummy now has its own Activ 0.21 um beyond the row's end, with its gate and both columns on VDD (pair) or VSS (load). The pitch at the row ends grows by 0.51 um, and the pair's row, which sets the block's width, by 1.02 um.

## Every P+ area within 20 um of a well tie

The kit's deck checks LU.a as well as LU.b. With well ties at the well's top and bottom alone, the upper pair row and the VBPC row lay up to 30 um from one. An ntap strip now runs between the pair and the source rows.

## Tie contacts off the grid and too near the Activ's end

mos.tie and mos.column_tie counted their contacts with 0.28 um of margin instead of 0.30 (0.07 of enclosure at each end and the contact itself), so some lengths put the end contacts 0.06 um from the Activ's end (Cnt.c). They also placed contact centres off the 5 nm grid for some spans, where rounding turned a contact into a 0.165 um bar (CntB.a1). Both now count with the enclosure and snap the first centre to the grid. A tie that passed before keeps its contacts.

## Lone via pads under the least metal area

A via pad of 0.29 by 0.29 um on Metal2 to Metal4 that no wire covers has 0.084 um², under the 0.144 um² of M2.d and M3.d. Pads between the end metals of a via stack are now 0.29 by 0.5 um, and every line reaches the trunk that it lands on.

## Two rows' vias on one line

The second-stage cascodes (1.38 um pitch) and the VBP sources (2.38 um pitch) dropped onto one out_s line from both sides, and where two of their columns came within 0.34 um their Via1 cuts and Metal1 pads came too close (V1.b, M1.b). Each row now has its own out_s line, joined by the out_s trunk.

## A changed length that the drawing did not follow

The load was first drawn with xmn1a's length for all its fingers, so a netlist with a shorter output side (the planted fault mirror_half_length) would still have been drawn at 7 um. mos.py gained fingers_of, a row of fingers each with its own length, and gate_bar follows each gate's length. The load's gate now leaves along the channel between its rows, and its dummies tie to the strip beyond their own row, so neither crosses the other row, whose columns move when the lengths differ.
