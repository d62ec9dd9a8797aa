# CPU time of CI

CI runs every bench of signoff/doglock.toml at the corners its rows use, and every planted fault
reruns its row's bench at every corner of that row. The whole of CI, faults included, is meant to
stay at or under 200 CPU minutes, so that a machine of 2 cores finishes within 120 minutes.

The table gives each bench's CPU minutes at each corner from the last run of that bench's
committed form, named beside it. Every run was made with `signoff sim` on this machine of 8 cores
while other runs shared it (a load of 4 to 10), which raises a run's CPU time by 10 to 30% over a
quiet machine. These are not yet the figures of one CI run.

| Bench | typical | slow | fast | Runs |
|---|---|---|---|---|
| dco | 15.4 | 15.5 | 16.9 | dco bench of commit 1ae6061 at typical, of cf3adf6 at slow and fast (same schedule) |
| div2 | 1.9 | 1.9 | 1.9 | the three corners together 5.7, div2 bench of commit 0aa62ea |
| duty | 9.2 | 9.2 | 0.3 | 30 samples and the corner at typical and at slow, the corner at fast: 18.4 for 63 runs, duty bench of commit 0aa62ea |
| loop | 73.5 | | | loop bench of commit f85c53c at typical (block decks 5.3, timed run 2.7, closed loop 65.4); its rows hold at typical only |
| model | 5.4 | 4.5 | 5.2 | model bench of commit 7fcb8db at typical and fast, b96da70 at slow (the same bench): 3.2 to 4.0 for the block decks, 1.2 to 1.4 for the model |
| settle | 5.8 | 5.5 | 5.7 | settle bench of commit 63c5c69 |
| cycles | 9.7 | 7.7 | 8.1 | cycles bench of commit 63c5c69 at typical and slow, b96da70 at fast (the same bench) |
| logic | 0.8 | | | no corner |

| Fault | Bench rerun | CPU minutes |
|---|---|---|
| gear_stuck | logic | 0.8 |
| load_half | div2 at typical (div2_swing holds at typical only) | 1.8 |
| fine_width | model at typical, slow and fast | 15.1 |

The sum is about 221 CPU minutes, over the 200 of the budget, and it stands on signoff/pending.
The loop bench at typical (73.5) and the dco bench (about 48 over its three corners) are the
largest shares. The dco bench's range run is 90% of its time, set by windows and waits that the
measured settling needs (doc/dco.md). The loop's closed run is set by the lock sequence, about 165
reference cycles from the preset to 34 edges of held lock in the tracking gear.
