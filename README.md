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

RESULTS_TABLE

## Commands

| Command | What it does |
|---|---|
| `make loop` | the whole closed loop on transistors at the typical corner (`CORNER=slow` or `fast` for the others), printing its figures |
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
| bench/ | the sign-off benches, the loop bench script, the stand-ins and the cosimulation wrapper |
| tb/ | the logic's Icarus benches and the small blocks' verification decks |
| tests/ | tests of the measurement scripts, with their cases |
| doc/ | design notes, the review table and the failure notes |
| signoff/ | the sign-off configuration, the locked limits and the pending list |

Python 3 with numpy, scipy and matplotlib runs the benches' scripts (requirements.txt).
