# Noise budget

The noise budget estimates the random jitter of doglock at the 2 GHz output from the noise of its
blocks at one corner, shaped by the loop in the tracking gear. ngspice has no periodic noise
analysis and its devices are silent in transient, so every figure here is an estimate. We build it
from small-signal noise at frozen operating points and from sensitivities measured in noiseless
transients, and we never give the jitter of a noiseless run as random jitter.

The budget is Python (budget/). The model bench calls it at each corner:

- `sources.measure(run, cpu)` runs the budget's own decks through $SIGNOFF_HEADER and
  $SIGNOFF_NETLIST before the model, and returns the sources, the four model parameters below
  and the printed figures of the sources (`budget.*`). The CPU seconds of each deck are added to
  `cpu` under names starting with `budget_`.
- `combine.jitter(found, params, figures, folder)` runs after the model. It returns the random
  jitter and the limit cycle as separate figures (`model.*`) and writes folder/budget.json with the
  phase noise of each source.

`make budget` runs the model bench at typical, slow and fast and draws
doc/budget_phase_noise.png from the three budget.json files with budget/plot.py. The PNG is
generated and should not be edited by hand. The committed PNG was drawn by budget/plot.py from
the budget.json files of the model bench in the CI run of commit e672837.

## Sources

### DCO core

The DCO is run with its coil, the bias block, div2, both c2c cells and obuf into 100 fF, at band
36 with half the fine code (32 units on), the code lines driven through the output resistance
of the logic's buffers. The DCO has a supply of its own.

- **ISF.** One transient at a 2.5 ps step gives 30 charge kicks of 20 fC into tp, each a 10 ps
  triangle, from 6 ns on. The kicks are 4.618 measured periods apart, so each lands a
  golden-ratio fraction of a cycle after the last and they cover the cycle evenly. The phase
  shift of each kick is the difference of straight-line fits of the tank's differential
  crossings before and after it, with 0.4 ns left for the step to complete. A fourth-order
  Fourier series through the 30 points is the ISF Γp(θ) in rad/C for charge into tp. The ISF
  for tn is Γp(θ + π), because the tank is symmetric. A gap of more than a sixth of the cycle
  between kick phases stops the bench.
- **White noise.** The tank is held by voltage sources at 16 points of its last cycle before the
  first kick, and the rest of the circuit finds its operating point around them. At each point a
  .noise run takes the sum of the two hold currents weighted by the ISF at that point (CCVS
  gains), so each device's contribution is already a phase rate and the correlation between the
  two tank nodes is kept. The white level of each device group is read at the carrier and
  averaged over the 16 points. This gives the phase noise as in Hajimiri and Lee, "A general
  theory of phase noise in electrical oscillators": L(f) = S/(2(2πf)²), where S is the averaged
  phase-rate density, equal to Γrms² i²/q²max for white noise.
- **Flicker.** A flicker current is quasi-static over a cycle, so it counts through the cycle
  mean of its ISF-weighted injection, not through the mean of its square. At each point three
  more runs at 10 kHz take each hold current alone and their sum. Their densities give each
  device's injection into tp and tn and the sign between them, assuming that a device keeps the
  sign of its injection into tp over the cycle. The weighted injection is averaged over the
  points for each device and then squared.

| Group | Devices |
|---|---|
| pairs | the cross-coupled NMOS and PMOS pairs |
| switches | the coarse bank's switches and pull-ups |
| fine | the fine, half and prop units |
| coil | the coil's series and substrate resistors |
| loads | div2, both c2c and obuf |
| tail | the tail mirror, its filter and enable devices, and the bias block (white part only) |

The tail group's low-frequency noise reaches the tank as tail current, which the tail source
counts through its measured sensitivity. Only its white level at the carrier is kept in the core,
because that part reaches the tank near the carrier and its harmonics. The bench's own elements
(code-line resistors, the tail-step resistor) are left out.

### Tail and bias path

Two transients from the operating point, 8 ns each, give the sensitivity kitail, as the dco bench
measures it. The second run adds about 0.7% to idco through 1 MΩ of rhigh from a bench source,
and kitail is the change of frequency over the change of the DCO's supply current, both over the
last 2 ns. A last .noise run holds the tank nodes and the tail at the tail's mean voltage, so the
pairs carry no current, and takes the noise of the mirror's output current. The phase noise is
L(f) = kitail² S(f)/(2f²) from the measured spectrum.

### Detector

A DC sweep finds the threshold of the detector's input inverters, where the input equals the first
inverter's output. The .noise run holds ck high and both inputs at that threshold, so the latch is
balanced (the bench stops when o1 and o2 differ by over 1% of the supply). The output noise of the
detector's own devices at o1 − o2, integrated from 10 kHz, is referred to the input by the
low-frequency gain and then to time by the slope of fdiv rising plus fdivb falling at mid-supply.
The slope comes from a short run of the detector's own drivers (bench/bbpd_offset.py's deck: the
reference buffer from a 300 ps square through 50 Ω, c2c from a 2 GHz sine, tspc16).

### Reference buffer

The buffer is loaded by the detector's clock input, the clock root (20 fF) and 5 fF of wire. The
.noise run holds it at its own self-biased point with ref_in at rest. The output noise of its own
devices (not the 50 Ω source) is integrated from 10 kHz and referred to the input by the largest
gain from the source to clk_ref, because the coupling capacitor blocks the low frequencies. Two
input slopes give two figures:

- the specified square (0 to 1.2 V, 300 ps edges through 50 Ω), from the falling ref_in edge in
  the detector's driver run, where the buffer's input node crosses its threshold
- a 0.6 V peak-to-peak 125 MHz sine through 50 Ω, from a three-period run, which also gives the
  clk_ref edges (10 to 90%)

The square figure is the model's `refbuf_sigma_s`. The sine figures are for the datasheet.

### Limit cycle

The limit cycle is deterministic and is never counted as random jitter. Its rms is the model's own
`model.dj_rms_ps` where the model prints one. Otherwise it is taken from `model.dj_pp_ps` as a
triangle (pp/√12), and the label says so. `model.tj_rms_ps` is the random and the deterministic
jitter together in rms.

## Loop shaping

The open loop L is model/run.py's `open_loop` with the tracking gear's gains (`gear_gains_hz`)
and the sigma of the model's noisy tracking run, `model.sigma_trk_ps`.

- The DCO core and the tail path reach the output through 1/(1 + L).
- The reference buffer and the detector are white timing noise of σ at each reference edge, a
  phase density of (2πf0)² 2σ²/fref at the DCO, and reach the output through L/(1 + L).
- Each density is integrated from 10 kHz to 62.5 MHz and divided by 2πf0. The timing jitter is the
  same at 4 GHz and after the divide by two.

## Model parameters

| Name | Meaning |
|---|---|
| bbpd_sigma_s | the detector's input-referred rms timing noise a decision |
| refbuf_sigma_s | the reference buffer's added rms jitter an edge for the specified square |
| dco_jitter_s | rms jitter of the free-running DCO over one reference period from its white FM, σ² = L(Δf) Δf² T/f0², the core and the tail's white part together |
| dco_flicker_hz | offset where the 1/f³ part of the DCO's phase noise meets its 1/f² part |

The tail current's spectrum falls faster than 1/f between the mirror filter's corner and about
3 MHz, so the 1/f fit over 1 to 62.5 MHz that sets `dco_flicker_hz` is a coarse description of it.
The budget itself integrates the measured spectrum.

## Results

Every figure is an estimate. They come from the model bench in the CI run of commit e672837
(schematic, with div2 extracted by Magic as each run's cells.spice holds it), with the budget's
four parameters in the model, so `model.sigma_trk_ps` holds every source (0.315, 0.343 and
0.325 ps).

| Figure | typical | slow | fast |
|---|---|---|---|
| model.rj_rms_ps (10 kHz to 62.5 MHz) | 0.087 | 0.086 | 0.093 |
| model.rj_dco_core_ps | 0.068 | 0.072 | 0.071 |
| model.rj_dco_tail_ps | 0.051 | 0.044 | 0.059 |
| model.rj_refbuf_ps | 0.013 | 0.016 | 0.013 |
| model.rj_bbpd_ps | 0.006 | 0.011 | 0.004 |
| model.rj_largest | dco_core | dco_core | dco_core |
| model.dj_rms_ps (from dj_pp_ps as a triangle) | 0.555 | 0.556 | 0.603 |
| model.tj_rms_ps, deterministic plus random | 0.562 | 0.563 | 0.610 |
| budget.dco_core_dbc_1mhz | -116.9 | -116.2 | -116.8 |
| budget.dco_tail_dbc_1mhz | -114.6 | -116.6 | -112.5 |
| budget.dco_kitail_mhz_per_ma | -73.5 | -62.7 | -81.3 |
| budget.dco_carrier_ghz | 3.9600 | 3.9105 | 3.9730 |
| budget.dco_isf_rms_per_pc (rad/pC) | 0.303 | 0.290 | 0.314 |
| budget.dco_isf_dc_per_pc (rad/pC) | 0.081 | 0.067 | 0.101 |
| budget.dco_isf_residual_per_pc (rad/pC) | 0.009 | 0.007 | 0.010 |
| budget.dco_jitter_fs | 36.3 | 37.8 | 36.3 |
| budget.dco_flicker_khz | 874 | 546 | 1373 |
| budget.bbpd_sigma_ps | 0.0071 | 0.0149 | 0.0036 |
| budget.bbpd_slope_v_per_ns | 41.2 | 28.4 | 57.9 |
| budget.refbuf_sigma_ps (square) | 0.017 | 0.022 | 0.013 |
| budget.refbuf_sine_sigma_ps | 0.282 | 0.355 | 0.240 |
| budget.refbuf_sine_edge_ps, clk_ref rising (falling) | 67.1 (61.7) | 84.3 (79.2) | 54.0 (50.8) |

The core's phase noise at 1 MHz by group at typical is -118.6 dBc/Hz for the pairs, -125.7 for
the coil, -125.6 for the tail group's white part, -131.5 for the switches, -133.1 for the loads
and -148.7 for the fine units.

With the DCO's new operating point the tail path fell from -103.2 to -114.6 dBc/Hz at 1 MHz at
typical (the budget's own deck), and the DCO core is now the largest source at every corner.
kitail is measured from a step of about 1.2 MHz, and the dco bench saw it move by 7% with the
measured window, so the tail figures carry about that much uncertainty. The detector's figure
is small because its inverters see fdiv's fast edges (28 to 58 V/ns); it holds the white noise of
the balanced latch only.

The first budget, with the earlier DCO and no budget parameters in the model, read 0.111, 0.147
and 0.125 ps, the tail path the largest source at -103.2, -105.6 and -101.7 dBc/Hz.

### CPU time

CPU minutes of the budget's decks in the model bench, CI run of commit e672837.

| Deck | typical | slow | fast |
|---|---|---|---|
| budget_tail, two 8 ns transients | 0.54 | 0.52 | 0.66 |
| budget_kicks | 1.65 | 1.64 | 1.50 |
| budget_noise, .noise at 16 points | 0.72 | 0.67 | 0.81 |
| budget_edges and its start | 0.11 | 0.10 | 0.10 |
| budget_detector and its sweep | 0.01 | 0.01 | 0.01 |
| budget_refbuf_noise and budget_refbuf_sine | 0.03 | 0.03 | 0.03 |
| all decks | 3.06 | 2.97 | 3.11 |

## Not covered

- The dividers and c2c (budgeted at 0.2 ps) are not in the budget. A static .noise run
  at their switching point does not give their jitter (doc/failures.md).
- tspc16 is dynamic logic with no static switching point, and is not covered either.
- The ISF is measured for charge into tp only, and tn's is taken by symmetry. The common-mode
  injection of a device is not separated from its differential injection.
- The white level is read at the carrier for every group, although a device's noise reaches the
  tank near every harmonic of the ISF.
