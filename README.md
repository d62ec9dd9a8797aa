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

Every figure below is from the schematic (no block is drawn yet) or from the RTL, and names the
run that made it. The sign-off figures of the last `make check` are in
build/signoff/doglock/spec/table.md after a run.

| Figure | Value | Run | From |
|---|---|---|---|
| DCO lowest and highest frequency over the corners | 3.8434 (slow) to 3.8463 GHz (typical), 4.2229 (fast) to 4.3403 GHz (slow) | `signoff sim signoff/doglock.toml dco --corner CORNER` | schematic |
| DCO least band overlap | 49.0% at slow, 56.5% typical, 61.6% fast | `signoff sim signoff/doglock.toml dco --corner CORNER` | schematic |
| DCO fine step, half and prop units at typical | 255 kHz a fine LSB, half unit 124.5 kHz, prop unit 138 kHz | `signoff sim signoff/doglock.toml dco --corner typical` | schematic |
| DCO power at typical | 3.88 mW, 481 mV least amplitude a side | `signoff sim signoff/doglock.toml dco --corner typical` | schematic |
| div2 highest input that divides | at least 5.5 GHz (the top of the sweep) at typical, slow and fast | `make check`, bench div2 | schematic |
| div2 regeneration gain, swing at typical | 1.71, 352 mV | `make check`, bench div2 | schematic |
| output duty cycle over the corners | 50.08% to 50.68% | `make check`, bench duty | schematic |
| output duty cycle, 30 mismatch samples at typical | 48.58% to 52.53% | `make check`, bench duty | schematic |
| block power at typical | div2 2.88 mW, each c2c 0.34 mW, obuf 0.65 mW with its 100 fF, bias 0.24 mW, tspc16 0.09 mW, refbuf 0.03 mW, bbpd 0.01 mW | the duty bench and tb/run.sh decks | schematic |
| bbpd switching point between the reference buffer and tspc16, typical | -1.96 ps (0.45 ps resolution, 8.2 CPU minutes) | `make offset` | schematic |
| DCO lock point at typical, 5 ps step, trtol 3 | band 37, fine preset 25.5 LSB, 0.2685 MHz a fine LSB, 0.177 MHz slow at the preset in the closed-loop deck | `make check`, bench loop (its lock-point and timed runs) | schematic |
| whole transistor loop at typical | locked: 91 ps start error, lock from 1.04 µs, held in the tracking gear to the end of the run at 1.31 µs, phase error within 4.19 ps over the last 32 cycles | `make check`, bench loop | schematic |
| power of the analog blocks in lock at typical | 8.65 mW, with 100 fF on the output | `make check`, bench loop | schematic |
| CPU time of the whole transistor loop | 56.5 CPU minutes for the 1.31 µs closed-loop run (43 a simulated µs); 57 a µs in the timed 50 ns run, with the other benches running beside it | `make check`, bench loop | schematic |
| CI on 8 cores | 65 minutes of wall time, the loop bench setting it | `.ci/run` in a fresh clone | |
| logic outputs unknown after reset | 0 | tb/logic.sh (Icarus) | RTL |
| logic bench around a reference-edge model | 11 cases, 0 failures, 1 listed miss | `make test` | RTL |
| logic cells after synthesis | 2888 | `make synth` (Yosys) | RTL |

## Commands

| Command | What it does |
|---|---|
| `make loop` | the whole closed loop on transistors at the typical corner through `signoff sim` (`CORNER=slow` or `fast` for the others), printing its figures |
| `make standin` | the same loop with behavioural stand-ins for the DCO and the dividers |
| `make offset` | the detector's switching point between the reference buffer and tspc16 at one corner |
| `make bench` | the dco, div2 and duty benches at one corner |
| `make test` | the logic's Icarus benches and the tests of the measurement scripts |
| `make check` | builds everything from source, runs `signoff run` on each configuration in signoff/, and prints signoff/pending |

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
| bench/ | the sign-off benches, the loop bench script, the stand-ins, the cosimulation wrapper, the detector's offset bench and the configuration of the runs kept outside sign-off (outside.toml) |
| tb/ | the logic's Icarus benches and the small blocks' verification decks |
| tests/ | tests of the measurement scripts, with their cases |
| doc/ | design notes, the review table and the failure notes |
| signoff/ | the sign-off configuration, the locked limits and the pending list |

Python 3 with numpy, scipy and matplotlib runs the benches' scripts (requirements.txt).
