# Yield comparison read no figure from the linearity bench

`python3 -m model.yield_estimate --compare tt ...` stopped after its first transistor run with "tt_sample_1 prints inl_lsb 0 times" (run of Fri Dec 25 19:54 UTC 2026). The comparison read each sample's figure from the deck's run.log and the post script's post.log. Since the linearity bench became a command bench (tools/dc_bench.py), its figures are printed by the command into command.log, and the ngspice log holds none.

The comparison now reads command.log as well, and still fails when a figure is printed other than once. A test in tests/test_yield.py reads the figures of a command bench's samples.
