# doglock

doglock is a 4 GHz bang-bang digital PLL with gear shifting on IHP SG13G2, at transistor level. A
125 MHz reference locks an LC DCO at 4.0 GHz through a CML divide-by-two and a TSPC divide-by-16
(N = 32), and the divide-by-two delivers the 2 GHz core clock. It runs from one 1.2 V supply
(±5%) from -40 to 125 °C. The analog blocks are hand-written ngspice subcircuits on the kit's
devices, and the logic is synthesisable SystemVerilog.

```
 ref_in ─► refbuf ─► clk_ref ─┬──────────────────────────────► ctrl (logic, 125 MHz)
                              │                                  ▲ early  │ band, fine, half, prop
                              ▼                                  │        │ div_rstn
                            bbpd ◄── fdiv, fdivb ◄── tspc16 ◄── c2c ◄── div2 Q
                                                                         ▲ ck
                                      coil (pi model) ══ dco ◄───────────┘
                                                                   div2 I ─► c2c ─► obuf ─► clk_out
 bias ─► vbn (div2 and c2c tails), idco (dco tail)
```

## Getting started

The project needs on PATH: make, Python 3 with venv, ngspice (with d_cosim's Icarus pieces),
Icarus Verilog, Yosys with read_slang built in, Magic, Netgen, KLayout and `signoff`. PDK_ROOT
must hold ihp-sg13g2, PYTHON_EXE must name a Python with the klayout module, and FLOW_HOME names
the OpenROAD flow scripts for `make flow`. On a fresh clone:

```
make test model     # set-up, tests of the scripts and logic, then the main job
make check          # the test command: everything from source, then signoff run
```

`make test` builds build/venv and the RTL benches and runs the tests (about 1 minute). `make model`
draws div2 and runs the model bench at typical: every block measured on transistors, the noise
budget and the loop model (about 5.5 minutes and 5.7 CPU minutes on a machine of 8 cores).
`make check` runs both configurations side by side, about an hour of wall time on 8 cores. Every
bench target builds the environment and the layout that it needs, and stops at once on a corner
that its configuration does not define.

## Results

Every figure below is from the schematic, the extracted layout of div2 (the one drawn block), the
RTL or the loop model, and names the run that made it. The sign-off figures of the last `make check` are in
build/signoff/doglock/spec/table.md after a run.

| Figure | Value | Run | From |
|---|---|---|---|
| DCO lowest and highest frequency over the corners | 3.7001 (slow) to 3.7927 GHz (fast), 4.2549 (slow) to 4.2782 GHz (typical), loaded by the extracted div2 | bench dco in the CI run of commit 398866d | schematic, div2 extracted |
| DCO least band overlap | 48.7% typical, 44.6% slow, 55.4% fast | the same run | schematic, div2 extracted |
| DCO fine step, half and prop units at typical | 274.3 kHz a fine LSB, half unit 132.4 kHz, prop unit 131.7 kHz | bench dco in the CI run of commit 398866d | schematic, div2 extracted |
| DCO frequency against tail current | -98.0 (typical), -64.7 (slow), -140.3 MHz/mA (fast) | bench dco in the CI run of commit 398866d | schematic, div2 extracted |
| DCO operating point | tank 0.388 to 1.186 V at typical (common mode 0.79 V), 0.302 to 1.113 V at slow, 0.454 to 1.268 V at fast, 385 mV least amplitude a side; tail 0.148, 0.034, 0.213 V over its saturation edge; tail current 2.50, 2.73, 2.54 mA against 2.41, 2.77, 2.32 mA by design | bench dco in the CI run of commit 398866d | schematic, div2 extracted |
| DCO tail path and supply pushing | tail noise -112.1, -116.4, -107.7 dBc/Hz at 1 MHz (typical, slow, fast; an estimate, goal -115); pushing from 1.14 to 1.26 V -104.9, -104.9, -133.8 MHz/V settled, -10.6, -6.2, -34.6 MHz/V in the first nanoseconds (goal 50, listed) | the same run | schematic, div2 extracted |
| DCO power at typical | 2.99 mW | bench dco in the CI run of commit 398866d | schematic, div2 extracted |
| div2 layout | DRC clean, LVS matched, 1037.2 µm² (30.56 by 33.94 µm), 147.7 fF of wiring | `signoff run signoff/div2.toml --only drc,lvs,pex` | extracted |
| div2 highest input that divides, clocked at the corner's own tank level | at least 5.5 GHz (the top of the sweep) at typical, slow and fast | bench div2 of both configurations in the CI run of commit c15a76e | extracted |
| div2 swing of latch i / q in operation at 4.0 GHz, loaded by both converters | 354.7/373.2 mV (typical), 370.1/391.6 mV (slow), 341.8/358.4 mV (fast), clocked at the tank's common mode of 0.79, 0.71 and 0.86 V | bench div2 in the CI run of commit 398866d | extracted |
| div2 regeneration gain, swing at typical | 1.691, 344.1 mV | the CI run of commit c15a76e | extracted |
| output duty cycle over the corners | 49.58% (typical), 50.30% (slow), 49.78% (fast), div2 clocked by the DCO in the deck at band 36 | bench duty in the CI run of commit 398866d | div2 extracted, converters and buffer schematic |
| output duty cycle, 30 mismatch samples | 48.07% to 51.00% at typical, 48.42% to 52.29% at slow | the same run | div2 extracted, converters and buffer schematic |
| tspc16 driven by div2 and c2c | every period 32 input cycles at 4.0 and 4.4 GHz at typical and slow, and at every corner and crossing in the runs of doc/crossings.md; converter edges into it 60.2/45.8 ps typical, 70.2/64.6 ps slow, rise/fall (over the 40 ps interface level, listed) | `signoff sim bench/outside.toml tspc16 --corner typical,slow` at commit c15a76e | schematic, div2 extracted |
| block power at typical | bias 239.7 µW, refbuf 28.4 µW, bbpd 11.6 µW | `signoff sim bench/outside.toml BLOCK --corner typical` | schematic |
| bbpd switching point between its own drivers | -1.91 (typical), +0.88 (slow), +0.37 ps (fast); +0.64 ps at fast and +5.4 ps at fast_hot from `make offset` of commit fca7d7c (doc/crossings.md) | bench model in the CI run of commit c15a76e | schematic, div2 extracted |
| loop model parameters | fine LSB 263.4, 260.0, 278.3 kHz; divider delay 840, 1128, 641 ps (typical, slow, fast) | bench model in the CI run of commit c15a76e | schematic, div2 extracted |
| limit-cycle jitter, worst of 24 positions | 1.92 (typical), 1.93 (slow), 2.09 ps (fast) | bench model in the CI run of commit 398866d | model, parameters from the schematic with div2 extracted |
| lock time, worst of 16 reference phases | 37.6 (typical), 36.6 (slow), 34.6 µs (fast) | the same run | model, parameters from the schematic with div2 extracted |
| linearised bandwidth with every noise source, acquisition and tracking | 10.54 and 7.01 (typical), 10.51 and 6.22 (slow), 10.58 and 7.99 MHz (fast); closed-loop -3 dB frequency 19.3 and 15.7, 19.3 and 14.5, 19.3 and 17.0 MHz, peaking 21.3 and 7.0, 21.1 and 5.2, 21.7 and 9.5 dB | bench model in the CI run of commit 398866d | model, parameters and noise from the schematic with div2 extracted |
| random jitter, 10 kHz to 62.5 MHz at the 2 GHz output, an estimate | 0.087 (typical), 0.086 (slow), 0.093 ps (fast), largest source the DCO core; with the limit cycle's rms (not random) 0.56, 0.56, 0.61 ps | bench model in the CI run of commit 398866d (doc/budget.md) | noise budget and model, from the schematic with div2 extracted |
| reference spur at the 2 GHz output, untrimmed | -80.87 (typical), -83.98 (slow), -84.35 dBc (fast); -79.12 to -84.91 dBc at the four crossings | bench spur in the CI run of commit 398866d; crossings from `signoff sim bench/outside.toml spur` at commit e672837, before the repeated probe | schematic, div2 extracted |
| settling run, stand-in oscillator and dividers fitted to the corner | locked at typical, slow and fast, lock in the tracking gear 792 ns after a 45 to 46 ps start error | bench settle in the CI run of commit 398866d | schematic, fitted stand-ins |
| ten reference cycles started in lock | every period 32 DCO cycles, every judged correction of the right sign (5 judged at each corner), detector switching point -2.29, +0.75, +0.17 ps (typical, slow, fast) | bench cycles in the CI run of commit c15a76e | schematic, div2 extracted |
| whole transistor loop at typical | locked: 43.3 ps start error, held in the tracking gear to the end of the run, phase error within 2.87 ps over the last 32 cycles; lock band 31, fine preset 44 half LSB, the DCO 0.49 MHz off 4.0 GHz at the preset | bench loop in the CI run of commit 398866d | schematic, div2 extracted |
| model against the transistor run, same preset and start error | step_err_pct 10.23% at typical, gear shift at cycle 66 in both, lock at 131 against the model's 99; 4.75% with the earlier DCO (CI run of commit c15a76e) | the same run | schematic and model |
| power of the analog blocks in lock | 8.142 mW at typical with 100 fF on the output | bench loop in the CI run of commit 398866d | schematic, div2 extracted |
| cost of the loop bench's closed loop at typical | 268,303 accepted time points, 166.1 reference cycles (rows loop_points and loop_cycles, bounds 310,000 and 168); 38.1 CPU minutes (28.7 a simulated µs), 41.8 for the whole bench | bench loop in the CI run of commit 398866d | schematic, div2 extracted |
| CI on this machine of 8 cores | 57.6 minutes of wall time, 180.6 CPU minutes with the faults, SIGNOFF OPEN for both configurations (doc/cpu.md) | `.ci/run` in a fresh clone of commit 398866d | |
| logic through the kit's OpenROAD flow | setup slack 0.260 ns (slow), 1.835 ns (fast); hold slack 0.322 ns (slow), 0.102 ns (fast); 0 DRC and 0 antenna violations; 4782 cells, 72,522 µm² of cells; 13.21 mW at typical with an input activity of 0.1 | `signoff sim signoff/doglock.toml flow` with the flow of commit a55ac0d | routed logic |
| limit cycle with the fine array's own steps at typical (the fine_width fault's row) | 1.92 ps, fine LSB from the DCO deck, 2.3 CPU minutes for the bench | `signoff sim signoff/doglock.toml fine --corner typical` with bench/fine.py as first committed | model, parameters from the schematic with div2 extracted |
| logic outputs unknown after reset | 0 | bench logic (`sh tb/logic.sh`, Icarus) | RTL |
| logic bench around the loop model | 10 cases, 0 failures | bench logic (`sh tb/logic.sh`, Icarus) | RTL, model with hand-written parameters |
| ctrl's own bench and mutants | 21 cases, 0 failures; 19 mutant patches, all caught | `make test`, `make mutants` | RTL |
| cold start to lock in the tracking gear | 34.6 µs in ctrl_tb's model, 37.0 µs worst of 16 phases in the loop model | `make test`; `build/venv/bin/python model/run.py tests/cases/model_params_typical.txt --out build/model` | RTL, model with hand-written parameters |

## Commands

| Command | What it does |
|---|---|
| `make loop` | the whole closed loop on transistors at the typical corner through `signoff sim` (`CORNER=slow` or `fast` for the others), printing its figures |
| `make model` | the block measurements, the noise budget's decks and the loop model at one corner (bench model) |
| `make budget` | the model bench at typical, slow and fast, and doc/budget_phase_noise.png (phase noise by source) drawn from its runs |
| `make spur` | the reference spur at one corner: the whole IP on a 1 nH, 0.5 Ω supply lead with the fine code switching at every reference edge (bench spur) |
| `make standin` | the same loop with behavioural stand-ins for the DCO and the dividers |
| `make offset` | the detector's switching point between the reference buffer and tspc16 at one corner |
| `make bench` | the dco, div2 and duty benches at one corner |
| `make blocks` | the bbpd, refbuf and bias decks at one corner, crossings included (`CORNER=slow_cold`) |
| `make sweep-long` | the whole transistor loop at typical, slow and fast through bench/outside.toml |
| `make test` | the logic's Icarus benches and the tests of the measurement scripts |
| `make mutants` | every mutant patch of ctrl under tests/faults/ against ctrl's own bench, caught or missed |
| `make layout` | draws div2 into build/layout/div2.gds with the kit's PCells (KLayout's Python, named by PYTHON_EXE) |
| `make flow` | ctrl through the kit's OpenROAD flow on two cores, printing its slacks at the slow and fast corners, violations, cells, area and power |
| `make datasheet RUN="..."` | draws doc/datasheet.md, doc/dco_tuning.png and doc/lock_transient.png from a whole sign-off run in build/signoff, naming the run |
| `make check` | builds everything from source, runs `signoff run` on each configuration in signoff/ side by side, and prints signoff/pending |

The single-bench targets (loop, model, standin, offset, bench, block-NAME) check the corner with
bench/corners.py, run `signoff sim` and then bench/pending_rows.py, which prints the pending reason of every failing row that
signoff/pending lists and fails on a failing row that it does not.

CI runs `.ci/run`, which installs what the project uses and calls `make check`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It
judges every row of the specification from the project's benches, and only a last line of
SIGNOFF PASS is signed off. Every row not yet met and every part not yet built stands in
signoff/pending with its reason, and `make check` prints that list.

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | one subcircuit a block, the coil's pi model and the core netlist above the blocks |
| rtl/ | ctrl, the logic |
| flow/ | the logic's OpenROAD flow settings and constraints, run by bench/flow.py |
| model/ | the loop model in SystemVerilog around ctrl, and its runner |
| budget/ | the noise budget: its decks, the combination through the loop and the plot by source |
| bench/ | the sign-off benches, the loop bench script, the stand-ins, the cosimulation wrapper, the detector's offset bench and the configuration of the runs kept outside sign-off (outside.toml) |
| tb/ | the logic's Icarus benches and the small blocks' verification decks |
| tests/ | tests of the measurement scripts, with their cases |
| doc/ | design notes, the review table and the failure notes |
| signoff/ | the sign-off configuration, the locked limits and the pending list |

Python 3 with numpy and scipy runs the scripts, and pytest the tests (requirements.txt). The Makefile
installs them in build/venv for every Python step.
