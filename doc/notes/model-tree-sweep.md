# Tree sweep of the model bench in gmin stepping

The model bench reads the tree's path resistance from two DC sweeps of benches/model_tree.sp, the tree and drivers with ideal taps: one with the tree output open and one with 1 uA into it. With the tree extracted, the block took 138 to 144 s at tt, ten times the string, the buffer and the open sweep together.

## Cause

The loaded sweep went through dynamic gmin stepping at all 256 code changes (52,065 iterations, against 3,857 for the open sweep with no fallback). The code changes at the point between two recorded codes, where the reference is at 0 V. In the first Newton iteration after a change, the gates still hold their old levels, so the new path is off while the old one is being switched off. The 1 uA then flows into a node that only the 100 Tohm shunt and gmin hold, Newton throws it far off, and ngspice falls back to gmin stepping. The open sweep has no current to force the node and converges directly.

## Fix

The test current comes from a B-source, `v(TEST)` times the same dip phase that switches the reference, so it is on at the recorded codes and off at the points between them. `alter vtest` sets it to 1 uA for the loaded sweep in place of `alter itest`. At a recorded code the circuit is the one that the old deck solved.

| Deck, tt, extracted tree, drivers and taps from signoff's netlist without its capacitors | Gmin-stepping fallbacks | Analysis time |
|---|---|---|
| test current always on | 256 | 139.8 s |
| test current off between codes | 0 | 19.0 s |

The open sweep is unchanged (within 2e-16 V). In the loaded sweep the recorded tree output moved by up to 0.95 uV. Both decks were compared with the new one run at reltol 1e-9 and vntol 1e-11: the old deck missed it by up to 0.95 uV and the new one by up to 0.51 uV, both within the deck's reltol of 1e-6 at 1.2 V. 1 uV on the 1 uA test current is 1 ohm of the tree's 12 to 19 kohm path.

## How to check

Run `signoff sim signoff/leyladder.toml model --corner tt` and count "Starting dynamic gmin stepping" in model_tree/run.log of the run folder: it must appear only for the first operating point of each sweep, if at all.
