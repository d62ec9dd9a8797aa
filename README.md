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

## Results

Every figure below is from the schematic, the extracted layout of div2 (the one drawn block), the
RTL or the loop model, and names the run that made it. The sign-off figures of the last `make check` are in
build/signoff/doglock/spec/table.md after a run.

| Figure | Value | Run | From |
|---|---|---|---|
| DCO lowest and highest frequency over the corners | 3.7941 (slow) to 3.8439 GHz (fast), 4.2236 (fast) to 4.2755 GHz (slow), loaded by the extracted div2 | bench dco in the CI run of commit c15a76e | schematic, div2 extracted |
| DCO least band overlap | 52.6% at slow, 59.0% typical, 62.4% fast | the same run | schematic, div2 extracted |
| DCO fine step, half and prop units at typical | 264.8 kHz a fine LSB, half unit 139.9 kHz, prop unit 136.9 kHz | bench dco in the CI run of commit c15a76e | schematic, div2 extracted |
| DCO frequency against tail current | -53.4 (typical), -60.3 (slow), -53.3 MHz/mA (fast) | bench dco in the CI run of commit c15a76e | schematic, div2 extracted |
| DCO tail noise at typical, an estimate | 180 pA/√Hz and -103.4 dBc/Hz at 1 MHz, 0.71 ps with a first-order 4 MHz high-pass (doc/dco.md) | `signoff sim signoff/doglock.toml dco --corner typical` | schematic |
| DCO power at typical | 4.08 mW, 499 mV least amplitude a side | bench dco in the CI run of commit c15a76e | schematic, div2 extracted |
| div2 layout | DRC clean, LVS matched, 1037.2 µm² (30.56 by 33.94 µm), 147.7 fF of wiring | `signoff run signoff/div2.toml --only drc,lvs,pex` | extracted |
| div2 highest input that divides, clocked at the corner's own tank level | at least 5.5 GHz (the top of the sweep) at typical, slow and fast | bench div2 of both configurations in the CI run of commit c15a76e | extracted |
| div2 swing of latch i / q in operation at 4.0 and 4.9 GHz, loaded by both converters | 343.9/363.8 and 324.1/346.1 mV (typical), 280.5/300.8 and 234.4/252.3 mV (slow), 340.1/357.9 and 325.5/346.5 mV (fast); on the schematic 368.1, 361.7 (typical), 321.0, 295.8 (slow), 362.0, 356.0 mV (fast), both latches alike | the CI run of commit c15a76e; schematic from `signoff sim signoff/doglock.toml div2 --schematic` at commit c15a76e | extracted, and schematic |
| div2 regeneration gain, swing at typical | 1.691, 344.1 mV | the CI run of commit c15a76e | extracted |
| output duty cycle over the corners | 49.66% (typical), 50.33% (slow), 49.89% (fast), div2 clocked by the DCO in the deck at band 36; 50.04% at slow_cold | bench duty in the CI run of commit c15a76e; slow_cold from `signoff sim bench/outside.toml duty --corner slow_cold --samples 30` at commit 9b287a9 | div2 extracted, converters and buffer schematic |
| output duty cycle, 30 mismatch samples | 48.70% to 50.95% at typical (σ 0.54%), 48.82% to 52.38% at slow (σ 0.88%), 47.45% to 52.14% at slow_cold (σ 1.32%) | the same runs | div2 extracted, converters and buffer schematic |
| tspc16 driven by div2 and c2c | every period 32 input cycles at 4.0 and 4.4 GHz at typical and slow, and at every corner and crossing in the runs of doc/crossings.md; converter edges into it 60.2/45.8 ps typical, 70.2/64.6 ps slow, rise/fall (over the 40 ps interface level, listed) | `signoff sim bench/outside.toml tspc16 --corner typical,slow` at commit c15a76e | schematic, div2 extracted |
| block power at typical | bias 239.7 µW, refbuf 28.4 µW, bbpd 11.6 µW | `signoff sim bench/outside.toml BLOCK --corner typical` | schematic |
| bbpd switching point between its own drivers | -1.91 (typical), +0.88 (slow), +0.37 ps (fast); +0.64 ps at fast and +5.4 ps at fast_hot from `make offset` of commit fca7d7c (doc/crossings.md) | bench model in the CI run of commit c15a76e | schematic, div2 extracted |
| loop model parameters | fine LSB 263.4, 260.0, 278.3 kHz; divider delay 840, 1128, 641 ps (typical, slow, fast) | bench model in the CI run of commit c15a76e | schematic, div2 extracted |
| limit-cycle jitter, worst of 24 positions | 1.89 (typical), 1.81 (slow), 2.02 ps (fast) | bench model in the CI run of commit c15a76e | model, parameters from the schematic with div2 extracted |
| lock time, worst of 16 reference phases | 36.6 (typical), 38.0 (slow), 34.6 µs (fast) | the same run | model, parameters from the schematic with div2 extracted |
| linearised bandwidth, acquisition and tracking | 10.74 and 9.08 (typical), 10.91 and 10.11 (slow), 10.50 and 9.83 MHz (fast), with the limit cycle alone in σ (signoff/pending) | the same run | model, parameters from the schematic with div2 extracted |
| settling run, stand-in oscillator and dividers fitted to the corner | locked at typical, slow and fast, lock in the tracking gear 792 ns after a 45 to 46 ps start error | bench settle in the CI run of commit c15a76e | schematic, fitted stand-ins |
| ten reference cycles started in lock | every period 32 DCO cycles, every judged correction of the right sign (5 judged at each corner), detector switching point -2.29, +0.75, +0.17 ps (typical, slow, fast) | bench cycles in the CI run of commit c15a76e | schematic, div2 extracted |
| whole transistor loop at typical | locked: 44.7 ps start error, lock from 0.80 µs, held in the tracking gear to the end of the run, phase error within 0.87 ps over the last 32 cycles; lock band 34, fine preset 69 half LSB | bench loop in the CI run of commit c15a76e | schematic, div2 extracted |
| model against the transistor run, same preset and start error | step_err_pct 4.75% at typical, gear shift at cycle 66 and lock at 99 in both; 9.06% with the earlier converter (CI run of commit e0eccfa), 8.47% with the schematic div2 (CI run of commit a6f0c39); with the earlier 100 ps start (commit f85c53c) 5.63% at typical, 4.05% slow, 4.81% fast | the same run; slow and fast from `make sweep-long` (doc/sweep_long.md) | schematic and model |
| power of the analog blocks in lock | 9.137 mW at typical with 100 fF on the output, each converter 594 µW (bench duty); 7.48 slow and 9.91 fast from `make sweep-long` of commit f85c53c (schematic div2, earlier converter) | the CI run of commit c15a76e; the same runs | schematic, div2 extracted at typical |
| cost of the loop bench's closed loop at typical | 246,718 accepted time points, 134.1 reference cycles (rows loop_points and loop_cycles); 28.7 CPU minutes (26.8 a simulated µs), 32.4 for the whole bench | bench loop in the CI run of commit c15a76e | schematic, div2 extracted |
| CI on this machine of 8 cores | 40.7 minutes of wall time, 120.4 CPU minutes with the faults, SIGNOFF OPEN for both configurations; a 1.4-minute div2 run on three cores ran beside it (doc/cpu.md) | `.ci/run` in a fresh clone of commit c15a76e | |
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
| `make check` | builds everything from source, runs `signoff run` on each configuration in signoff/ side by side, and prints signoff/pending |

The single-bench targets (loop, model, standin, offset, bench, block-NAME) run `signoff sim`
and then bench/pending_rows.py, which prints the pending reason of every failing row that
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
| model/ | the loop model in SystemVerilog around ctrl, and its runner |
| budget/ | the noise budget: its decks, the combination through the loop and the plot by source |
| bench/ | the sign-off benches, the loop bench script, the stand-ins, the cosimulation wrapper, the detector's offset bench and the configuration of the runs kept outside sign-off (outside.toml) |
| tb/ | the logic's Icarus benches and the small blocks' verification decks |
| tests/ | tests of the measurement scripts, with their cases |
| doc/ | design notes, the review table and the failure notes |
| signoff/ | the sign-off configuration, the locked limits and the pending list |

Python 3 with numpy and scipy runs the scripts, and pytest the tests (requirements.txt). The Makefile
installs them in build/venv for every Python step.
