# Model bench

The model bench (bench/model.py) measures the blocks on transistors at one corner, writes the loop
model's parameters from them and runs the model on those parameters. It is a command bench of
signoff/doglock.toml with every block in its cell list, so its decks take the corner's models from
$SIGNOFF_HEADER and the blocks from $SIGNOFF_NETLIST, in a run folder of their own. Nothing is
shared between corners or benches, and nothing is cached. The parameters go into `params.txt` in
the run folder, in the form of the model parameter file, and model/run.py reads that file and
returns the figures that the rows dj_limit_cycle, lock_time, bw_acquisition and bw_tracking judge.

Every deck runs with the loop's numerics: 5 ps maximum step, trtol 3, one thread, and only the
signals that the script reads are saved. The transistor decks of one corner cost 4.5 to 4.8 CPU
minutes on a lightly loaded machine, and up to 6.3 with every core busy.

## Oscillator

The DCO is measured inside the whole core (analog/core.sp), with the deck pieces of the loop bench,
so it sees the same loads, code drivers and numerics as in the closed loop. Fixed codes drive the
code lines through the driver resistance, and the reference is held still.

- `dco_bands` holds bands 0, 32, 40 and 63 at fine 0, in that order, so every change only turns
  band bits on. The first point dwells 6 ns to let the tank start from its kick and the others
  4 ns. Each band is measured over its last 1.5 ns.
- `dco_steps` starts with the band expected to hold 4.0 GHz in mid range and its two neighbours at
  fine 0. In that band it then steps the fine code from c - 8 to c + 8 (3 ns each), where c is the
  code expected nearest 4.0 GHz, and holds c, c with half, c with prop and c again (4 ns each). A
  change that turns off band bit 4 or 5 gets 7 ns, because it drags the frequency for about 5 ns.

Frequencies come from the zero crossings of tp - tn, placed on the cubic through the two samples
either side, and a straight-line fit of edge time against cycle count. Rising and falling edges
share the slope. At 50 steps a cycle, straight-line crossings scatter the periods by about 55 kHz
and the cubic by 22 kHz. The two cycles after a fine, half or prop edge are left out, since the
code edge kicks the tank's phase there. Half and prop are taken against the level at c drawn
straight between its two points, which removes a steady drift of the band's settling.

| Parameter | Measurement |
|---|---|
| dco_band | the four coarse bands and the three bands of `dco_steps`, at fine 0 |
| dco_fine_hz | the 16-unit step from c - 8 to c + 8 over 16, scaled to dco_fine_ref_hz by the cube of the frequency |
| dco_fine_ref_hz | mean of the two levels at c |
| dco_half_hz, dco_prop_hz | the level with half or prop high, less the level at c drawn straight between its two points |
| dco_settle_s | the 16-unit step, see below |
| div_delay_s | every fdiv rising edge of `dco_steps` traced back to the tank, below |

The response to a fine step is almost all within the cycle of the step. What follows is fitted as
a first-order tail, and dco_settle_s is the tail's share of the step times its time constant. A
first-order response with that time constant gives the same phase lag, which is all the loop sees
at 8 ns a decision. The bench fails if it exceeds a sixth of the 3 ns dwell.

div_delay_s is traced from each fdiv rising edge back through q4, q3, q2 and q1 of tspc16, ck16 and
div2's q pair to the tank's last zero crossing. Each stage's edge is taken as the last edge of its
input before it, and the bench fails if a stage's delay exceeds its input's period, where that
choice would no longer be the cause.

## Detector

The detector is measured between its own drivers with the deck of bench/bbpd_offset.py (make
offset): clk_ref from the reference buffer, fdiv and fdivb from tspc16 clocked through a converter
from a 2 GHz source. The converter input runs at exactly 16 times the reference in the probe, so
fdiv holds its phase there.

- `bbpd_start` reads the operating point for the coupling node's preset.
- `bbpd_probe` runs 19 ns and gives the fdiv edges, the delay from the reference source to clk_ref,
  and ref_delay_s.
- `bbpd_coarse` takes six decisions from +7.5 ps down in 3 ps steps.
- `bbpd_fine` takes six decisions spread over the 3 ps bracket that the coarse sweep found. Its
  plan takes off the coarse sweep's own miss of its start and rate (up to 0.5 ps and 0.13 ps a
  cycle at the fast corner), which come from the buffer's threshold still settling.

In the sweeps the reference is the probe's square moved in time, and the converter input runs a
little fast, so the error falls by the step each cycle. A sweep's square starts at the same point
of its cycle as the probe's second cycle, with the coupling node preset to the probe's value there.
A square that waits at its start shifts the buffer's threshold, which left make offset's own sweep
7 ps off its plan. Every error is measured at the detector, not taken from the plan. A decision
that comes before the planned ones, at the first fdiv edge, is dropped, because it follows the
start too closely (at the fast corner it went early at +5.7 ps).

| Parameter | Measurement |
|---|---|
| ref_delay_s | from the falling crossing of ref_in at vdd/2 to the rising clk_ref. The reference buffer inverts, so the falling ref_in edge times clk_ref |
| bbpd_offset_s | midpoint between the highest error decided early and the lowest decided late, over both sweeps |
| bbpd_window_s | the StrongARM's decision time fitted as a - τ ln\|error - offset\| over the errors within 3 ps of the offset; the window is the distance from the offset inside which the decision would come later than the falling clk_ref edge, 4 ns on, where ctrl takes it |
| bbpd_sigma_s | 0, see below |

The decision time is read where the two latch outputs part by half the supply, and early is read
1.5 ns after the clk_ref edge.

The enable buffer of the bbpd_offset.py deck has its ports swapped, with its output on the source
and its input on en, so en floats. At the fast corner the operating point then fails, or with a
shunt to ground finds the bias off and fdiv running at 4.25 ns. Until that deck is mended, the
model bench adds a second sg13g2_buf_1 that drives en from the same source.

The detector's noise is not measured here. bbpd_sigma_s is written as 0, and the bench says so in
its output and in params.txt. The detector's noise waits for the noise budget.

## Results

These are schematic figures from the model bench, one run of `signoff sim signoff/doglock.toml
model --corner CORNER` at each corner. The model's figures come from model/run.py on that corner's
own parameters.

| Parameter | typical | slow | fast |
|---|---|---|---|
| dco_band 0 (GHz) | 4.2653 | 4.2864 | 4.2341 |
| dco_band 32 (GHz) | 4.0365 | 4.0288 | 4.0357 |
| bands around 4.0 GHz (GHz) | 35: 4.0161, 36: 4.0093, 37: 4.0031 | 34: 4.0124, 35: 4.0047, 36: 3.9979 | 36: 4.0119, 37: 4.0069, 38: 4.0005 |
| dco_band 40 (GHz) | 3.9843 | 3.9699 | 3.9901 |
| dco_band 63 (GHz) | 3.8458 | 3.8164 | 3.8678 |
| dco_fine_hz (kHz) | -267.7 | -262.0 | -282.2 |
| dco_fine_ref_hz (GHz) | 3.99914 | 3.99843 | 3.99929 |
| dco_half_hz (LSB) | 0.527 | 0.493 | 0.434 |
| dco_prop_hz (LSB) | 0.530 | 0.497 | 0.503 |
| dco_settle_s (ps) | 36 | 4 | 42 |
| div_delay_s (ps) | 843 | 1125 | 644 |
| ref_delay_s (ps) | 170 | 215 | 131 |
| bbpd_offset_s (ps) | -2.16 | +1.31 | +0.18 |
| offset resolution (ps) | 0.46 | 0.49 | 0.51 |
| regeneration time constant (ps) | 64 | 54 | 46 |
| bbpd_window_s (s) | 3e-38 | 6e-42 | 4e-49 |
| bbpd_sigma_s | 0 | 0 | 0 |

Half and prop carry the most doubt. A second run at the fast corner, with the converter as it was
before its last resizing, read 0.493 and 0.478 LSB, against 0.434 and 0.503 here, and a second
typical run read 0.538 and 0.557. We take them as known to about ±6%. The fast corner's bbpd
offset came out at -0.10 ps in a run whose fine sweep missed the bracket (1.1 ps resolution), which
led to the correction of the fine sweep's plan.

| Model figure | typical | slow | fast | Limit |
|---|---|---|---|---|
| dj_pp_ps | 1.93 | 1.79 | 2.13 | 3 |
| lock_time_us | 36.6 | 35.6 | 35.6 | 100 |
| bw_acq_mhz | 10.64 | 10.90 | 10.30 | 12.5 |
| bw_trk_mhz | 9.04 | 10.67 | 10.46 | 12.5 |

| Deck | Simulated | CPU minutes, typical | slow | fast |
|---|---|---|---|---|
| dco_bands | 18 ns | 1.44 | 1.01 | 1.29 |
| dco_steps | 36 to 39 ns | 2.32 | 1.93 | 2.42 |
| bbpd_start | operating point | 0.08 | 0.05 | 0.12 |
| bbpd_probe | 19 ns | 0.40 | 0.38 | 0.45 |
| bbpd_coarse | about 55 ns | 1.04 | 0.92 | 1.00 |
| bbpd_fine | about 55 ns | 0.93 | 0.93 | 1.00 |
| all transistor decks | | 6.21 | 5.21 | 6.30 |
| model runs | | 1.40 | 1.48 | 1.46 |

The three runs shared the machine with the other benches, every core busy. On a quieter machine
the same typical decks took 4.73 CPU minutes.
