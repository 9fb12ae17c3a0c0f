# make sim on 2 cores

`make sim` should end within 15 minutes on 2 cores. With the tree and drivers extracted it took 16 min 13 s at release 0.4, and it still takes 14.5 to 16 minutes on this machine, depending on how fast the machine runs at the time. The aim stays in signoff/pending.

## Cause

On 2 cores the wall time is the CPU time of the benches over two, because every schedule tried kept both cores busy to within about half a minute. Half of the CPU time is the model bench's staircase of the whole DAC. Each of its 256 code edges takes about 65 time points, and with the extracted array each time point costs 30 to 45 ms, most of it in KLU: on a 26-code piece of the staircase, factoring took 45 s of 83 s, and 11.7 s of 58.6 s with the array's capacitors left out (fill-in 113,508 and 33,978 entries). A transient needs those capacitors, so the staircase keeps them. The same machine also ran the same deck 10 to 20 % slower at some times of the day than at others (one linearity sample at tt, without capacitors, took 15.7 s in one run and 23.6 s in another a few minutes later, each on a core of its own).

## Attempts

Each run is `taskset -c C1,C2 make sim JOBS=2` with the Python packages installed, on the 8-core machine of this project. "CPU" is user and system time from `/usr/bin/time -v`.

| # | Change | Run (Dec 25 2026, UTC) | Wall time | CPU |
|---|---|---|---|---|
| 1 | benches side by side, the model bench's staircase in two pieces, the linearity bench in one sweep (release 0.4) | 11:33, nothing else running | 16 min 13 s | 31 min |
| | the same checkout | 14:25, other simulations on four other cores | 17 min 33 s | 34.3 min |
| 2 | the linearity bench and the model bench's DC block decks on the netlist without its capacitors (doc/notes/dc-benches-without-capacitors.md), the model bench's tree sweep without gmin stepping (doc/notes/model-tree-sweep.md), benches started longest first on the cores that are free, with one more bench beside the model bench | 15:50, nothing else running | 14 min 36 s | 29.0 min |
| | the same | 16:32, beside attempt 3 on two other cores | 15 min 34 s | 30.9 min |
| 3 | as 2, but no bench starts on a core that another holds, and the staircase's pieces are shared out by time, not by time points | 16:08, nothing else running | 15 min 35 s | 30.1 min |
| | the same | 16:32, beside attempt 2 on two other cores | 15 min 38 s | 30.1 min |
| | the same, in a clean clone of fcd130c | 16:50, beside attempt 1 in a clean clone of c403a7c on two other cores | 15 min 58 s | 30.8 min |
| | attempt 1 in that side-by-side run | 16:50 | 20 min 24 s | 39.5 min |

The side-by-side run of 16:50 is the fair comparison, because both checkouts met the same state of the machine: this release's `make sim` takes 22 % less wall time and 22 % less CPU than release 0.4's. Every value that `signoff sim` wrote (values.csv of each bench) is the same in both runs, and the model bench's figures are the same to every printed digit except error_above31_mv (0.00600131 and 0.00600128 mV) and boundary_uv, which follows the pieces.

Attempt 3 is kept, though it measured no faster than attempt 2: it spends less CPU for the same wall time, because two simulations that share a core each take about 6 % more CPU (20.5 s alone against 21.8 s for two on one core, one linearity sample at tt).

Bench times of the 16:50 run of attempt 3, each bench on cores of its own: model 8 min 52 s on both cores, then startup 3 min 21 s, linearity 5 min 04 s (12 samples on one core), stability 1 min 48 s, supply 1 min 01 s, function 57 s, settling 52 s and buffer 5 s on the two cores side by side. On 8 cores the same code took 4 min 52 s (`make sim`, 16:26 UTC), against 8 min 35 s in the release 0.4 run of 10:02 UTC, because the linearity bench's samples now run side by side on the cores that the other benches leave free.

## What is left

The remaining time is in the benches themselves: the staircase's time points after each edge, the start-up bench's 10 ns step limit over 41 us (doc/notes/startup-ff-cold-timestep.md), and about 14 operating points of the whole DAC that each go through gmin stepping (about 7 s each; 9 of them in the stability bench, which recomputes the operating point for each of its AC runs). Shortening the holds or the step limits, or loosening a tolerance, would change what the benches measure, so none of it was done.

## Release 0.5

With the resized buffer and the two power-down benches, `make sim JOBS=2` ended inside 15 minutes in both runs that had two cores of their own:

| Run (Dec 25 2026, UTC) | Checkout | Wall time | CPU | Model bench |
|---|---|---|---|---|
| 22:53, `taskset -c 2,3`, `make test JOBS=2` on cores 0 and 1 | clean clone of 835f2c4 | 13 min 49 s | 26.8 min | 6 min 46 s |
| 23:15, `taskset -c 0,1`, nothing else running | clean clone of 7654f65 | 14 min 24 s | 28.4 min | 6 min 56 s |

Both printed the same results table. The wake and power-down benches add about 3 CPU minutes at tt, but the model bench's staircase now takes about 2 minutes less on both cores than the 8 min 52 s of the 16:50 run above, with the same number of pieces; the cause was not traced further (the buffer's resized pair and load change the whole DAC's transient at every code edge). The margin, 4 to 8 %, is less than the machine's own variation over a day, so a slow hour can still take longer than 15 minutes. The row make-sim-2-cores has left signoff/pending, since the aim was met in every counted run of this release; a first run at 22:16 UTC that shared its cores with the release runs for its last four minutes took 16 min 31 s and is not counted.

## Release 0.6

With the buffer and bias extracted in every bench, `taskset -c 0,1 make sim JOBS=2` in a clean clone of 335e78e, with nothing else running, took 15 min 01 s (Dec 26 2026 03:06 UTC, 29.3 CPU minutes), 1 s over the aim. The model bench took 7 min 18 s on both cores (6 min 56 s at release 0.5), the stability bench 2 min 00 s, the start-up bench 2 min 45 s and the linearity bench 4 min 04 s on one core each. The results table is the same as the sign-off run's tt figures. One run is inside the machine's variation over a day, but it is over the aim, so make-sim-2-cores is back in signoff/pending. Not tried yet: a shorter stability bench (its three codes each solve the whole DAC's operating point with the extracted array), and a split of the model bench's staircase into more pieces than cores, so that the last piece does not hold a core alone.
