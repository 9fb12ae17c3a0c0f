# Planted faults once the buffer and bias are drawn

## Failure
Once a block has a layout key, every bench simulates the extraction of its GDS, so a fault that patches only the block's netlist no longer reaches the simulation (plan review P1). Moving such a fault into the layout script alone does not work either. signoff extracts a drawn block only when its layout matches its schematic: with the tree's planted gate fault applied, `signoff extract signoff/tree.toml tree` refused ("the layout does not match the schematic") and wrote no netlist. A layout-script patch that changes a connection would leave the whole DAC's benches with no extracted buffer, which is a crash of the run, not a catch by the phase-margin or wake rows.

## Fix
Each connection fault of the whole DAC patches the netlist and the layout script alike, with `build = "make layout"`, as a designer's slip carried into both views would:

| Fault | Netlist | Layout script | Row that catches it |
|---|---|---|---|
| miller_wrong_node | xrz returned to mirror | MILLER_RETURN = "mirror" | phase_margin |
| wake_clamp_wrong_line | xmoff6 gated from ENI | SENSE_CLAMP_GATE = "ENI" | wake_level |
| mirror_half_length | xmn2a and xmn2b at 3.5 um | none: the script draws l from the netlist | offset |

Each script refuses a netlist whose nets differ from those it draws, so a patch of one view alone fails the build instead of passing unnoticed. With each patch applied, `make layout` wrote a buffer or bias that passed DRC and matched its patched schematic in LVS (Dec 26 2026, about 00:40 UTC, scratch configurations listing one cell).

The buffer's own configuration plants a layout fault of its own, miller_plate_wrong_node, which joins the Miller capacitor's top plate to the zero resistor's out1 end in the layout script alone. The drawn buffer stays DRC clean, and LVS fails on the out1 and zc nets.
