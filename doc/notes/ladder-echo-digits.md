# Tap voltages lost to echo precision

The first nominal .op check of the ladder failed with tap errors up to 1.07e-3 LSB, in steps of exactly 5 uV. ngspice's `echo $&v(node)` prints six significant digits whatever numdgt says, so a tap near 1 V was read to 5 uV only.

tools/string_mc.py now prints each tap as its offset from n x 1.2/256 (`let offset = v(Tn) - ideal`), which keeps six digits of the offset itself. The same nominal run then puts every tap within 1.1e-4 LSB of ideal (schematic, tt).
