# Wide-line space missed between two wide lines

The first cut of the wide-line spacing check in layout/rules.py measured each metal layer against its own wide part (the layer opened by half the width) with klayout.db's separation check at its default settings. It reported nothing for two Metal1 lines 0.31 um wide and 0.2 um apart over 5 um, which break the 0.22 um rule. A wide line beside a narrow one was caught.

The separation check shields by default, so it measures only where the opposite edge is unobstructed. When both lines are wide, every edge of the wide part lies exactly on an edge of the layer itself, and those coincident edges shield the pair from each other. This was seen in klayout.db 0.30.12 on small layouts written by a probe script. The kit's KLayout deck writes its wide-line rules in the same form, but that deck was not run here, so whether its DRC engine misses the same case is not known.

The check now measures the wide part against the whole layer with shielding off. Spaces to other wide lines, to narrow lines and within notches of one shape are all measured, and the smallest one is reported. Shielding only removes pairs that are farther apart than a nearer pair through the same gap, so the worst space is not changed by turning it off. The tests in tests/test_rules.py now include pairs of wide lines (0.31 um on Metal1, 0.4 um on Metal2 to Metal5, 12 um on Metal1 to Metal5, 6 um on TopMetal2), which fail below the rule's space and pass at it.
