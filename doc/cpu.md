# CPU time of CI

CI runs every bench of signoff/doglock.toml and signoff/div2.toml at the corners its rows use,
the two configurations side by side, and every planted fault reruns its row's bench at every
corner of that row. The whole of CI, faults included, is meant to stay at or under 200 CPU
minutes, so that a machine of 2 cores finishes within 120 minutes.

## Cost held by counts

The loop bench is CI's critical path, and its CPU rate has differed twofold between two machines
of this kind: 27 to 30 CPU minutes a simulated µs here, about 62 on the machine that ran CI on
commit 5ef75b5. There the goal of 45 CPU minutes on the loop bench read 68.86 and failed the run,
although every bench ran. A bound in seconds or CPU minutes depends on the machine, so none is
kept. The loop bench prints its CPU minutes, and two rows hold its cost by counts that every
machine reproduces for the same deck:

| Row | Figure | Bound | Passing run at typical |
|---|---|---|---|
| loop_points | loop.tran_points, accepted time points of the closed-loop run (ngspice's rusage) | 310,000 | 247,056 |
| loop_cycles | loop.ref_cycles, reference cycles simulated before the run stops on held lock | 168 | 134.1 |

The passing run is `make loop` started at commit 58a8c2d with the extracted div2. It also printed
843,951 Newton iterations (loop.tran_iterations), 48.1 CPU minutes for the closed loop and 53.0
for the whole bench, with up to six other simulations beside it. Each bound is a quarter over
that run, so the same deck passes on any machine and a deck that costs half again as much fails.

The `minutes` entries of the benches are signoff's time-outs, not bounds on a figure. Each is at
least twice the slowest run of its bench that either machine gives or would give. The loop
bench's is 240, against about 100 minutes if the other machine's 62 CPU minutes a simulated µs
grew by half with the extracted divider, as it did here.

## CI with the 77 pF mirror-gate filter

One `.ci/run` in a fresh clone of commit 007861e on this machine of 8 cores, with an empty HOME,
ended SIGNOFF PASS for doglock (spec 35 of 35, faults 3 of 3) and SIGNOFF OPEN for div2 on its
'tool:' row, and exit 0. It took 38 minutes 29 seconds of wall time and 171.6 CPU minutes (168.7
user, 3.0 system). Four dco runs of bench/outside.toml at nice 19 shared the machine for most of it.

| Bench | typical | slow | fast | Notes |
|---|---|---|---|---|
| dco | 12.79 | 13.10 | 12.94 | |
| loop | 27.60 | | | closed loop 24.19 (22.5 a simulated µs), 216,744 time points, 134.1 reference cycles |
| model | 6.12 | 5.39 | 6.05 | block decks 5.54, 4.92 and 5.59 with both pushing decks, the model about 0.5 |
| spur | 5.60 | 4.23 | 5.24 | |
| cycles | 4.98 | 3.69 | 4.47 | |
| settle | 2.36 | 1.93 | 2.26 | |
| fine | 2.37 | | | |
| div2 (doglock) | 1.42 | 1.34 | 1.56 | |

The three faults took 132 s of wall time after the spec's 2057 s. An earlier CI run of commit
7dca1b5, with a mixed current law in the bias block, failed on the model, cycles, settle and spur
benches at fast and on duty_mismatch_slow (doc/failures.md), in 40 minutes 6 seconds and 187.8 CPU
minutes.

## CI with the unit-cell bank and the flipped fine units

One `.ci/run` in a fresh clone of commit 3d3af15 on this machine of 8 cores, with an empty HOME,
ended SIGNOFF PASS for doglock and SIGNOFF OPEN for div2 on its 'tool:' row, and exit 0. It took
40 minutes 8 seconds of wall time and 178.5 CPU minutes (175.6 user, 2.9 system), with no other
run on the machine.

| Bench | typical | slow | fast | Notes |
|---|---|---|---|---|
| dco | 13.79 | 13.62 | 13.78 | the longer waits after a band bit turns off and the two pushing cases |
| loop | 28.98 | | | closed loop 25.02 (23.3 a simulated µs), 216,951 time points, 134.1 reference cycles |
| model | 6.65 | 5.60 | 6.40 | block decks 6.11, 5.07 and 5.93 with the budget's, the model about 0.5 |
| spur | 5.10 | 4.13 | 4.67 | |
| cycles | 5.23 | 3.71 | 3.88 | |
| settle | 2.57 | 2.24 | 2.40 | |
| fine | 2.33 | | | |
| div2 (doglock) | 1.45 | 1.38 | 1.63 | |

The three faults took 134 s of wall time after the spec's 2188 s. The transistor loop now locks
at cycle 99 and stops at 134.1 reference cycles, against 166.1 before.

## CI with the logic's flow and the fine bench

One `.ci/run` in a fresh clone of commit 2e10cdb on this machine of 8 cores, with an empty HOME,
ended SIGNOFF PASS for doglock and SIGNOFF OPEN for div2 on its 'tool:' row, and exit 0. It took
48 minutes 0 seconds of wall time and 188.5 CPU minutes (185.7 user, 2.8 system). Design runs of
other work shared the machine for most of the hour, two to six ngspice processes at a time, so
the wall time is an upper bound. The flow bench (on two cores) and the fine bench are new.

| Bench | typical | slow | fast | Notes |
|---|---|---|---|---|
| dco | 11.95 | 11.95 | 11.85 | |
| loop | 36.64 | | | closed loop 32.99 for 1.33 µs (24.8 a simulated µs), 268,303 time points, 166.1 reference cycles |
| model | 6.29 | 6.26 | 6.76 | block decks 5.68, 5.65 and 6.19 with the budget's, the model about 0.6 |
| spur | 5.40 | 5.34 | 5.51 | |
| cycles | 5.31 | 4.60 | 4.87 | |
| settle | 2.00 | 1.95 | 2.53 | |
| fine | 1.95 | | | the model bench's DCO and detector decks, then the limit cycle |
| div2 (doglock) | 1.46 | 1.48 | 1.54 | |

The three faults of signoff/doglock.toml took 128 s of wall time against 408 s before, because
the fine_width fault now reruns the fine bench at typical instead of the model bench. The
spec's 2654 s of wall time are set by the loop bench, and the flow and every other bench fit
beside it.

## CI with the DCO's new operating point

One `.ci/run` in a fresh clone of commit 398866d on this machine of 8 cores, both configurations
side by side, ended SIGNOFF OPEN for each and exit 0. It took 57 minutes 38 seconds of wall time
and 180.6 CPU minutes (178.5 user, 2.1 system). One spur run of 5.5 CPU minutes ran beside it at
its start; otherwise the machine was quiet. The spur bench and the noise budget's decks inside
the model bench are new, and the DCO bench's waits are longer.

| Bench | typical | slow | fast | Notes |
|---|---|---|---|---|
| dco | 11.76 | 11.55 | 11.82 | the pushing runs and the longer waits |
| loop | 41.81 | | | closed loop 38.11 for 1.33 µs (28.7 a simulated µs), 268,303 time points, 166.1 reference cycles |
| model | 6.44 | 6.38 | 6.51 | block decks with the budget's 3.0 and the pushing deck's 0.4, the model 0.6 to 0.7 |
| spur | 5.28 | 5.16 | 5.41 | |
| cycles | 5.30 | 5.12 | 4.83 | the start run repeated at a retrimmed code where needed |
| settle | 2.27 | 2.30 | 2.57 | |
| div2 (doglock) | 1.48 | 1.47 | 1.64 | |

The three faults of signoff/doglock.toml took 408 s of wall time, the fine_width fault now
rerunning the model bench at typical alone. The wall time is set by the loop bench, which ran
166.1 reference cycles against 134.1 before because the transistor loop now locks at cycle 131,
and the faults after it. The spur and model benches fit beside the loop bench.

## CI with the present converter

One `.ci/run` in a fresh clone of commit c15a76e on this machine of 8 cores, both configurations
side by side, ended SIGNOFF OPEN for each and exit 0. It took 40 minutes 44 seconds of wall time
and 120.4 CPU minutes (119.7 user, 0.7 system). A div2 run of 1.4 minutes on three cores ran
beside it once; otherwise the machine was quiet.

| Bench | typical | slow | fast | Notes |
|---|---|---|---|---|
| dco | 8.24 | 8.23 | 8.42 | loaded by the extracted div2 |
| loop | 32.43 | | | closed loop 28.74 for 1.07 µs (26.8 a simulated µs), 246,718 time points, 134.1 reference cycles |
| model | 2.94 | 2.77 | 2.50 | block decks 2.40, 2.23 and 2.00, the model 0.54, 0.53 and 0.50 |
| cycles | 3.66 | 3.46 | 3.93 | |
| settle | 2.16 | 1.89 | 2.14 | |
| div2 (doglock) | 1.35 | 1.38 | 1.48 | the short tank run 0.20 of it at typical |
| div2 (div2 configuration) | 1.37 | 1.39 | 1.50 | |

The benches that print their time add up to 91.2 CPU minutes, and the three faults of
signoff/doglock.toml took 303 s of wall time. The duty bench prints no CPU time; its 63 runs
(three corners and 30 samples at typical and slow) hold the DCO, and one run took 0.35 to 0.53
CPU minutes outside CI. The wall time is set by the loop bench and the faults that ran after it.
The same loop deck ran at 37.3 CPU minutes a simulated µs in the CI run of commit e0eccfa, with a
simulation search on three cores beside it for the whole run.

## CI with the extracted divider

One `.ci/run` in a fresh clone of commit e0eccfa on this machine of 8 cores, both configurations
side by side, ended SIGNOFF OPEN for each and exit 0. It took 63 minutes 8 seconds of wall time
and 169.2 CPU minutes (168.2 user, 1.1 system). A simulation search on up to three cores ran
beside it for the whole run, which slowed every bench, so its CPU minutes stand above a quiet run.

| Bench | typical | slow | fast | Notes |
|---|---|---|---|---|
| dco | 12.75 | 12.67 | 12.71 | loaded by the extracted div2 |
| loop | 45.51 | | | closed loop 39.99 for 1.07 µs (37.3 a simulated µs), 247,056 time points, the same count as `make loop` |
| model | 4.82 | 4.08 | 3.63 | block decks 3.86, 3.33 and 2.89, the model 0.96, 0.75 and 0.74 |
| cycles | 6.18 | 5.34 | 6.13 | |
| settle | 3.30 | 2.91 | 3.01 | |
| div2 (doglock) | 2.46 | 2.56 | 2.56 | the short tank run about 0.3 of each |
| div2 (div2 configuration) | 2.45 | 2.52 | 2.55 | |

The benches that print their time add up to 138.1 CPU minutes, and the three faults of
signoff/doglock.toml took 308 s of wall time. The wall time is set by the loop bench, which
finished about 55 minutes into the run, and the faults that ran after it.

## Earlier runs with the schematic divider

The figures below come from one `.ci/run` in a fresh clone of commit 63e7375 on this machine of 8
cores. It took 39 minutes 36 seconds of wall time and 108.1 CPU minutes (107.4 user, 0.7 system),
as bash's `times` reports for every child that .ci/run waited for. That run ended in SIGNOFF FAIL
on its goals check alone, because the goal named a bench figure that no row holds (the loop_cpu
row now carries it). Every bench and fault ran to its end, so the times stand.

| Bench | typical | slow | fast | Notes |
|---|---|---|---|---|
| dco | 7.33 | 7.34 | 7.50 | the range run is nine tenths of it (doc/dco.md) |
| loop | 32.36 | | | closed loop 28.96 for 1.07 µs (27.0 a simulated µs), timed run 1.43, block decks, Icarus and the model 1.97; its rows hold at typical only |
| model | 2.76 | 2.45 | 2.79 | block decks 2.09, 1.84, 2.04, the model 0.67, 0.61, 0.75 |
| cycles | 4.27 | 3.62 | 4.58 | |
| settle | 2.51 | 2.20 | 2.61 | |
| div2, duty, logic | | | | these decks print no CPU time (below) |

| Fault | Bench rerun | CPU minutes |
|---|---|---|
| fine_width | model at typical, slow and fast | 8.30 |
| gear_stuck | logic | not printed |
| load_half | div2 at typical (div2_swing holds at typical only) | not printed |

The benches and the fault that print their time add up to 90.4 CPU minutes. The other 17.7, of
the 108.1 that .ci/run measured, are the div2 and duty decks (three div2 runs, 61 duty runs with
the mismatch samples at typical and slow), the logic bench, the two faults that rerun them, the
Python environment, the RTL builds and the tests.

A second `.ci/run`, in a fresh clone of commit a6f0c39 with the loop_cpu row, passed (SIGNOFF
OPEN, exit 0) in 46 minutes 59 seconds and 128.4 CPU minutes (127.5 user, 0.9 system). Up to two
other simulations ran beside it for part of the time, and its benches took 15 to 30% longer than
in the first run: dco 9.54, 9.26 and 9.46, cycles 5.07, 4.62 and 4.92, settle 3.23, 2.54 and 2.69
(typical, slow, fast), loop 38.59.

The loop bench's figure is held by a goal of 45 CPU minutes (the stretch row loop_cpu). Runs on
this machine under a heavier load have taken up to twice as long a simulated µs (doc/loop.md),
and the earlier figures of this table, made that way, summed to about 221 minutes with a loop of
1.33 µs.
