# Settling bench

The settling bench (bench/settle.py) holds lock_settle at every corner. It runs the closed loop with
the DCO and the dividers (dco, div2, c2c, tspc16) replaced by the stand-ins of bench/behav.sp, and
with refbuf, bbpd, bias and obuf as transistors and the ctrl RTL through d_cosim, as in the loop
bench. The stand-ins are fitted to the corner's own transistor DCO and divider, measured by the
same bench in its own run folder, so no result passes between benches. It is a command bench of
signoff/doglock.toml with every block in its cell list.

## Transistor points

Two fixed-code decks of the whole transistor core run at the loop's numerics (5 ps maximum step,
trtol 3), with the code lines driven as in the lock-point decks of the loop bench.

1. Bands 8 and 56 at a fine code of 32 LSB. The band for 4.0 GHz is interpolated between them in
   1/f², which is linear in the tank capacitance.
2. At that band: both neighbouring bands, a fine step of 16 LSB, and the half and the prop unit,
   each between two plain codes so that a slow drift cancels. The tank and div2 levels, the c2c
   output edge and the reference buffer's threshold are read at the plain code.

Each point dwells for the slowest band bit that moves (the waits of the DCO bench) or 1 ns after a
fine change, and its frequency is taken over the last 2 ns with the cubic crossings of
bench/dco_post.py. The first point also waits 4 ns for the tank to start from its kick.

## Frequency law

The stand-in DCO follows

f = f0 · (1 + s/(p·f0))^(−p),  s = kband·band + kfine·(fine + whalf·half + wprop·prop)

with p = 0.5, the tank's 1/√(LC) with every unit adding capacitance. With p = −1 the same line in
bench/behav.sp gives the straight law f0 − s that the stand-ins had before, which is still the
default there. f^(−1/p) is linear in the codes, so the fit is a least-squares solve. The fine, half
and prop terms come from the points of the lock band alone, and kband from the neighbours against
them. The coarse bank's steps differ from band to band (by 0.04 to 0.8 MHz between the two steps
around the lock band over the corners), which no smooth law can hold. A single fit over all points
put that error into the half and prop weights, which then came out negative.

The fit is needed for three reasons:

- The plan's numbers (4.27 GHz, 8.5 MHz a band, 0.25 MHz a fine LSB, straight line) miss the
  transistor points by 34 to 52 MHz.
- The frequency is curved in the codes. A straight line fitted to the same points misses the far
  bands by 9 to 19 MHz, and the tank law by 1.2 to 4.3 MHz.
- The transistor tank runs slow at the loop's step by about 21 fine LSB, and the stand-in has no
  such warp, so it must take its frequencies from points measured at that step.

The bench prints the residual in the lock band, at the neighbours and at the far bands, for the
tank law and for the straight line, and the plan law's miss beside them.

The c2c stand-in's gain is set so that its output edge matches the measured c2c edge, given the
div2 stand-in's slope at the crossing (8π times its amplitude times f). Today's gain of 20 gave
edges of about 6 ps into obuf, which held the closed loop's step down for no gain in accuracy.

## Closed loop

The preset is the fine code, in half LSB, at which the law gives 4.0 GHz in the lock band. The
register writes, the operating point, the 50 ns timed start, the 50 ps start error and the stop
on `done` are those of the loop bench. The stand-in's frequency at the preset is read from the
fdiv periods of the timed start and must lie within 0.5 MHz of the law, which shows that the deck
took the fitted parameters and not the defaults of bench/behav.sp.

The closed loop runs with a 20 ps maximum step rather than 5 ps. The stand-in's frequency is the
law's at any step, and the circuit's truncation error holds the step near 15 ps, so it runs in
about half the CPU time. The transistor points keep the loop's 5 ps. At typical the same closed
loop was run once at 5 ps with the same fitted parameters: the gear shifted at the same cycle (98)
and lock held from the same cycle (131), the decisions were equal over the first 83 cycles and then
differed in 32 of the 83 cycles of the limit cycle, the integrator stayed within 0.5 LSB, and the
phase error differed by 1.15 ps rms. It took 10.9 CPU minutes against 5.1.

| Figure | Meaning |
|---|---|
| locked | 1 when lock is high in the tracking gear over the last 32 cycles and the phase error at the detector stays within ±10 ps over them |
| lock_band, lock_fine_halves | the preset from the fitted law |
| fine_lsb_khz, half_unit_khz, prop_unit_khz | the fine step at the preset, and the half and prop units measured between plain codes |
| fit_f0_ghz, fit_kband_mhz, fit_kfine_khz, fit_half_lsb, fit_prop_lsb | the fitted law (f0, kband and kfine at every code line low; kfine is negative for the flipped fine units) |
| fit_lock_band_max_khz, fit_neighbour_max_khz, fit_far_max_mhz | largest residual of the law in the lock band, at its neighbours and at bands 8 and 56 |
| linear_neighbour_max_khz, linear_far_max_mhz, plan_law_max_mhz | the same for a straight line fitted to the points, and the miss of the plan's numbers |
| tank_cm_v, tank_swing_mv, div2_cm_v, div2_swing_mv | common mode and peak-to-peak swing a side of the tank and of div2 at the plain code |
| c2c_rise_ps, c2c_gain | the c2c output's 10 to 90% rise time into tspc16 and the stand-in gain from it |
| law_preset_error_mhz, preset_error_mhz | the law's and the stand-in's frequency at the preset, less 4.0 GHz |
| start_error_ps, last_error_max_ps, settle_ns, run_ns | phase error at the first decision, largest error over the last 32 cycles, time from the first decision to lock in the tracking gear, length of the run |
| cpu_min_transistors, cpu_min_loop, cpu_min | CPU time of the transistor decks, of the closed loop and of the whole bench |

## Settling results

From `signoff sim signoff/doglock.toml settle --corner CORNER` at commit 7942915, on the
schematic, with the stand-ins fitted in the same run.

| Figure | typical | slow | fast |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| lock band, fine preset (half LSB) | 36, 70 | 35, 38 | 37, 49 |
| fine LSB, half unit, prop unit (kHz) | 265.5, 138.8, 135.6 | 261.0, 135.9, 136.1 | 282.3, 138.2, 139.3 |
| law residual in the lock band (kHz) | 9.4 | 1.6 | 4.0 |
| law residual at the neighbours (kHz) | 314 | 32 | 787 |
| law at bands 8 and 56, straight line (MHz) | 1.27, 13.0 | 4.34, 19.3 | 2.80, 8.36 |
| plan's numbers (MHz) | 47.1 | 33.6 | 52.4 |
| tank common mode, swing a side | 0.573 V, 1010 mV | 0.496 V, 867 mV | 0.650 V, 1116 mV |
| div2 common mode, swing a side | 1.035 V, 474 mV | 0.983 V, 434 mV | 1.102 V, 479 mV |
| c2c rise time into tspc16 (ps) | 57.0 | 77.0 | 41.6 |
| start error (ps) | 45.8 | 46.4 | 44.9 |
| largest error over the last 32 cycles (ps) | 5.46 | 3.52 | 5.28 |
| lock in the tracking gear after (ns) | 792 | 792 | 792 |
| CPU minutes: transistor points, closed loop, bench | 1.09, 0.96, 2.10 | 0.89, 0.87, 1.80 | 1.06, 0.93, 2.03 |

The lock time is the same at every corner because lock is judged once every 32-cycle window. In
all three runs lock held from cycle 99. The runs shared the machine with up to seven other ngspice
runs. The bench of commit 63c5c69, with a 100 ps start error, locked at cycle 131 at every corner
with 4.90, 2.86 and 4.12 ps over the last 32 cycles, and took 9.46, 7.69 and 10.18 CPU minutes
with about seven other runs on the machine. Its closed loop took 5 to 7 CPU minutes for 1.33 µs,
against under 1 minute for 1.07 µs here, so most of the difference lies in the machine's state
rather than in the shorter run.

## Still carrier

The closed-loop runs set behav_carrier=0, so the tank and div2 stand-ins hold one fixed level
instead of their 4 and 2 GHz carriers. With the tspc16 stand-in, fdiv follows the oscillator's
phase directly, and the carrier reaches only the coil, the c2c stand-ins and obuf, none of them in
the loop. This halves the run's CPU time. Over 150 ns of the typical deck the phase errors agreed
with the carrier's within 0.6 ps, about the trtol noise, and settle_ns was unchanged at every
corner (1048 ns).
