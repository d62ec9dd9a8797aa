# Model bench

The model bench (bench/model.py) measures the blocks on transistors at one corner, writes the loop
model's parameters from them and runs the model on those parameters. It is a command bench of
signoff/doglock.toml with every block in its cell list, so its decks take the corner's models from
$SIGNOFF_HEADER and the blocks from $SIGNOFF_NETLIST, in a run folder of their own. Nothing is
shared between corners or benches, and nothing is cached. The parameters go into `params.txt` in
the run folder, in the form of the model parameter file, with the noise entries from the noise
budget. model/run.py reads that file and returns the figures that the rows dj_limit_cycle,
lock_time, bw_acquisition and bw_tracking judge, and the budget combines them into rj_rms_ps.

Every deck of bench/model.py runs with the loop's numerics: 5 ps maximum step, trtol 3, one thread,
and only the signals that the script reads are saved. The transistor decks of one corner, the two
pushing decks and the budget's among them, cost 5.2 to 7.0 CPU minutes with most cores busy (Results).

## Oscillator

The DCO is measured inside the whole core (analog/core.sp), with the deck pieces of the loop bench,
so it sees the same loads, code drivers and numerics as in the closed loop. Fixed codes drive the
code lines through the driver resistance, and the reference is held still. Every point of the
schedule is a ctrl code (fine code in LSB, half and prop bits), and bench/codes.py sets the lines
from it as ctrl does, each line low for a unit that is on. The model's parameters are per line, so
each measured difference is divided by the change that its two codes make on the lines.

One deck, `dco`, holds every point in a schedule of 42 ns:

- bands 0, 35 and 36 at fine 0, for 6, 6 and 4 ns,
- in band 36, fine 8 for 3 ns and fine 24 for 6 ns, then fine 24 with half, with prop and alone
  again (3 ns each),
- bands 37 and 63 at fine 0 (4 ns each).

The fine 24 hold is read as two points. The first gives the top of the 16-unit step and its
settling. The second gives the level that half and prop are taken against, because the step's slow
tail at fast lifts the first by about 0.05 MHz, a fifth of half. Without it, half read 0.66 LSB at
fast.

The first point lets the tank start from its kick. Every band change only turns band bits on. The
frequency follows a band change with a tail of about 0.55 ns at the slow corner, and each band is
measured over the last 1.5 ns of its point. The step from band 0 to 35 is the largest and turns on
bit 5. Its tail still read band 35 1.2 MHz high after 4 ns at slow, where 35 is the lock band, so that
point gets 6 ns. Bands 35 to 37 hold the lock band at every corner (35 at slow, 36 at typical, 37 at
fast). After the deck, the bench finds the model's lock band from the measured table. If that band
was not measured, a second deck (`dco_lock`) measures it and its two neighbours at fine 0, with 7 ns
after a change that turns off band bit 4 or 5, because that drags the frequency for about 5 ns.

The model draws its table straight between the measured bands. Bands 32 and 40 are not measured. In
the earlier runs that measured them, lines through the nearest other measured bands read them within
1.1 MHz (4 LSB) at every corner, and the model on the typical parameters of those runs, without
bands 32 and 40, gave the same four figures to the digits printed. The fine step, half and prop are
taken in band 36 at every corner, next to the lock band at slow and fast. Fine 24 in band 36 lies
within 9 MHz of 4.0 GHz at every corner, and the fine unit is scaled to its level by the cube of the
frequency.

Frequencies come from the zero crossings of tp - tn, placed on the cubic through the two samples
either side, and a straight-line fit of edge time against cycle count. Rising and falling edges
share the slope. At 50 steps a cycle, straight-line crossings scatter the periods by about 55 kHz
and the cubic by 22 kHz. The two cycles after a fine, half or prop edge are left out, since the
code edge kicks the tank's phase there. Half and prop are taken against the level at fine 24 drawn
straight between its two points, which removes a steady drift of the band's settling.

| Parameter | Measurement |
|---|---|
| dco_band | bands 0, 35, 36, 37 and 63 at fine 0, and the bands of `dco_lock` when it runs, taken to every line low by the lines that fine 0 holds high (64 fine, half and prop) and the measured steps |
| dco_fine_hz | the 16-unit step from fine 8 to fine 24 over the change in fine lines high (-16), scaled to dco_fine_ref_hz by the cube of the frequency |
| dco_fine_ref_hz | mean of the second fine 24 point and the last |
| dco_half_hz, dco_prop_hz | the level with half or prop on, less the level at fine 24 drawn straight between the second fine 24 point and the last, over the change in its line (-1) |
| dco_settle_s | the 16-unit step, see below |
| div_delay_s | every fdiv rising edge from the fine step on, traced back to the tank, below |

The response to a fine step is almost all within the cycle of the step. What follows is fitted as
a first-order tail, and dco_settle_s is the tail's share of the step times its time constant. A
first-order response with that time constant gives the same phase lag, which is all the loop sees
at 8 ns a decision. The bench fails if it exceeds a sixth of the 3 ns dwell. The share is held
between 0 and the whole step. At slow the step from fine 8 to 24 is over within two cycles, the fit
then lands on a time constant of 5 ps with cycle noise as its amplitude, and taking that back to
the switch gave a share of 10^14 before the bound.

div_delay_s is traced from each fdiv rising edge back through q4, q3, q2 and q1 of tspc16, ck16 and
div2's q pair to the tank's last zero crossing. Each stage's edge is taken as the last edge of its
input before it, and the bench fails if a stage's delay exceeds its input's period, where that
choice would no longer be the cause.

## Supply pushing

The IP takes one supply on two pins, the analog blocks' and the logic's. The `push` deck holds the
whole core (analog/core.sp) as the `dco` deck does, with the reference held still and the codes
fixed at band 36, fine 24 (40 fine lines high, half and prop lines high). One source feeds both
pins. The analog pin (vdd_analog) hangs behind 1 Ω, and the code lines and enables are tied through
their drivers' resistance to the source itself (vdd_logic) when high and to ground when low. Every
analog block, the decoupling and the high level of the code lines therefore step together, as in
the dco bench's ip case. The source holds 1.14 V for 8 ns and then rises to 1.26 V over 1 ns, and
the run ends 5 ns after the ramp, at 14 ns. A second deck (`push_settled`) holds the same circuit
at 1.26 V from its operating point and runs 8 ns. The tail mirror's gate sits behind a filter of
about 16 µs and does not follow within the step run, so the settled figure needs that second run.

tspc16 is held in reset through the operating point and released 0.2 ns later through an
sg13g2_buf_1 on the source, as the logic drives div_rstn. With tspc16 running from the start at
1.14 V, Newton found no operating point at typical, and ngspice fell back to a transient one that
had not ended after 5 CPU minutes.

The frequency is read as in the `dco` deck, over the same 2 ns windows as the dco bench's pushing
runs:

- before: 6 to 8 ns of the step run,
- after: 12 to 14 ns of the step run, the 2 ns that end 5 ns after the ramp,
- settled: 6 to 8 ns of the settled run, at the same time after its start as the window before.

The supply of each window is the mean of vdd_analog over it, which takes out the drop across the
1 Ω. The bench stops when a run ends short or holds a missing or non-finite signal, and when the
analog pin or the source of either run moves by less than half the 0.12 V step, since the code
lines would then not have stepped.

| Figure | Meaning |
|---|---|
| dco_push_mhz_per_v | (after - before) over the change of vdd_analog between their windows |
| dco_push_settled_mhz_per_v | (settled - before) over the change of vdd_analog between their windows |
| dco_push_before_ghz, dco_push_after_ghz, dco_push_settled_ghz | the three frequencies |
| dco_push_supply_low_v, dco_push_supply_high_v, dco_push_supply_settled_v | vdd_analog in the three windows |
| dco_push_drift_khz | the change from 10 to 12 ns to the window after, in the step run |

The model's parameter dco_push_hz_per_v takes the figure after the step, the part that supply
noise above the filter's corner sees. The model reads it but uses it in no case yet, because the
plan's supply droop case belongs to the lock policy's fall-back to the acquisition gear, which is
not built.

The first deck stepped the DCO and the bias alone, with div2 and every other block and the code
lines on the corner's supply, and read about -115 MHz/V at typical against about -20 MHz/V in the
dco bench. A run outside the project at commit dd9e392, at typical, read -113.3 MHz/V (band 31,
32 fine lines high) and -115.6 MHz/V (band 36, 40 lines high) with div2 held, and -20.3 and
-25.1 MHz/V with div2 stepping with the DCO and bias, so div2's supply made the difference rather
than the band or the code. div2's clock pair is DC-coupled to the tank, whose common mode follows
the DCO's supply, so with div2's own supply held the step changes the load that div2 puts on the
tank. The IP never meets that condition, because its analog blocks share one pin.

## Detector

The detector is measured between its own drivers with the deck of bench/bbpd_offset.py (make
offset): clk_ref from the reference buffer, fdiv and fdivb from tspc16 clocked through a converter
from a 2 GHz source. The converter input runs at exactly 16 times the reference in the probe, so
fdiv holds its phase there.

- `bbpd_start` reads the operating point for the coupling node's preset.
- `bbpd_probe` runs 19 ns and gives the fdiv edges, the delay from the reference source to clk_ref,
  and ref_delay_s.
- `bbpd_sweep` takes eight decisions planned from +3 ps down to -4 ps in 1 ps steps.

In the sweep the reference is the probe's square moved in time, and the converter input runs a
little fast, so the error falls by the step each cycle. The sweep's square starts at the same point
of its cycle as the probe's second cycle, with the coupling node preset to the probe's value there.
A square that waits at its start shifts the buffer's threshold, which left make offset's own sweep
7 ps off its plan. Every error is measured at the detector, not taken from the plan. A decision
that comes before the planned ones, at the first fdiv edge, is dropped, because it follows the
start too closely (at the fast corner it went early at +5.7 ps).

The sweep lands up to 1.2 ps above its plan (at the slow corner, from the buffer's threshold still
settling), so it covers about -3 to +4 ps, and a corner whose offset lies outside fails because the
decisions never cross. The offset is read to within half of the 1 ps step. That is enough for the
model: with bbpd_offset_s moved by +0.5 and -0.5 ps on the typical parameters, dj_pp_ps moved by at
most 0.002 ps, bw_acq_mhz by 0.04 MHz, bw_trk_mhz by 0.02 MHz, and lock_time_us did not move.

| Parameter | Measurement |
|---|---|
| ref_delay_s | from the falling crossing of ref_in at vdd/2 to the rising clk_ref. The reference buffer inverts, so the falling ref_in edge times clk_ref |
| bbpd_offset_s | midpoint between the highest error decided early and the lowest decided late |
| bbpd_window_s | the StrongARM's decision time fitted as a - τ ln\|error - offset\| over the errors within 3 ps of the offset; the window is the distance from the offset inside which the decision would come later than the falling clk_ref edge, 4 ns on, where ctrl takes it |
| bbpd_sigma_s | from the noise budget, below |

The decision time is read where the two latch outputs part by half the supply, and early is read
1.5 ns after the clk_ref edge.

The enable buffer of the bbpd_offset.py deck has its ports swapped, with its output on the source
and its input on en, so en floats. At the fast corner the operating point then fails, or with a
shunt to ground finds the bias off and fdiv running at 4.25 ns. Until that deck is mended, the
model bench adds a second sg13g2_buf_1 that drives en from the same source.

## Noise

The noise entries bbpd_sigma_s, refbuf_sigma_s, dco_jitter_s and dco_flicker_hz come from the noise
budget (budget/). After the block decks the bench calls `budget.sources.measure(run, cpu)`, which
runs its own decks at the corner and returns the entries and figures of its own. The entries go
into params.txt, and the bench prints each of them and every figure of the budget. After the model
has run, `budget.combine.jitter(found, params, figures, folder)` combines the sources with the
model's figures, and the bench prints what it returns. Numbers are printed as figures, with a
budget prefix joined by an underscore (budget_dco_jitter_fs), and labels as note lines.

The budget is imported as the bench starts. If it cannot be imported, or an entry is missing, not
a number or negative, the bench stops with the reason and prints no noise figure. bench/loop.py
writes its own params.txt through measure_blocks, without the pushing decks or the budget, and runs
the model noiseless.

## Results

These are schematic figures from the model bench, one run of `signoff sim signoff/doglock.toml model
--corner CORNER` at each corner, made while the other benches kept every core busy. The model's
figures come from model/run.py on that corner's own parameters. The runs were made before the `push`
deck and the noise budget were added, so the detector noise was 0 and the DCO noiseless. The typical
and fast columns come from the schedule of the `dco` deck described above. The slow column comes
from a run made before the second fine 24 point was added, with a DCO deck of 39 ns, and its half
and prop carry the bias described under Oscillator.

These runs were made before ctrl's lines were inverted for the flipped fine units. Their lines
followed the bits, so each band was read with every line low and the steps were those of a line
raised on units with the gate on the code line (negative).

| Parameter | typical | slow | fast |
|---|---|---|---|
| dco_band 0 (GHz) | 4.2653 | 4.2864 | 4.2341 |
| dco_band 35 (GHz) | 4.0162 | 4.0052 | 4.0186 |
| dco_band 36 (GHz) | 4.0093 | 3.9978 | 4.0119 |
| dco_band 37 (GHz) | 4.0031 | 3.9906 | 4.0069 |
| dco_band 63 (GHz) | 3.8458 | 3.8164 | 3.8678 |
| dco_fine_hz (kHz) | -266.8 | -261.4 | -283.3 |
| dco_fine_ref_hz (GHz) | 4.00287 | 3.99154 | 4.00510 |
| dco_half_hz (LSB) | 0.517 | 0.502 | 0.429 |
| dco_prop_hz (LSB) | 0.509 | 0.497 | 0.518 |
| dco_settle_s (ps) | 58 | 5 | 71 |
| div_delay_s (ps) | 843 | 1125 | 644 |
| ref_delay_s (ps) | 170 | 215 | 131 |
| bbpd_offset_s (ps) | -2.00 | +0.90 | +0.32 |
| offset resolution (ps) | 0.95 | 0.97 | 0.91 |
| regeneration time constant (ps) | 42 | 74 | 30 |
| bbpd_window_s (s) | 3e-51 | 4e-34 | 6e-69 |
| bbpd_sigma_s | 0 | 0 | 0 |

No corner needed `dco_lock`. The regeneration time constant and bbpd_window_s depend on which
errors fall near the offset, and the sweep's 1 ps steps read 42 to 74 ps where the earlier 0.5 ps
steps read 46 to 64 ps. The window stays below 1e-30 s either way, so the model sees no decision
inside it.

| Model figure | typical | slow | fast | Limit |
|---|---|---|---|---|
| dj_pp_ps | 1.89 | 1.79 | 2.12 | 3 |
| lock_time_us | 36.6 | 34.6 | 36.6 | 100 |
| bw_acq_mhz | 10.75 | 10.98 | 10.25 | 12.5 |
| bw_trk_mhz | 10.14 | 10.66 | 9.61 | 12.5 |

The earlier bench, with two DCO decks and two detector sweeps, gave 1.93, 36.6, 10.64 and 9.04 at
typical, 1.79, 35.6, 10.90 and 10.67 at slow, and 2.13, 35.6, 10.30 and 10.46 at fast. The
differences are of the size that the spread of half and prop alone produces. Two typical runs of
this bench whose schedules differed only in the dwell of band 35 read half at 0.533 and 0.551 LSB without the second fine 24 point,
and the model gave bw_acq_mhz 10.58 and 10.43 and bw_trk_mhz 9.22 and 9.11 from them. On the
earlier typical parameters, putting in this bench's half and prop alone moved bw_trk_mhz from 9.04
to 8.84 and dj_pp_ps from 1.93 to 1.97, while its settling time or its bbpd_window_s alone moved
no figure by more than 0.02. Half and prop carry the most doubt. Earlier runs at typical read
0.527 and 0.538 LSB for half and 0.530 and 0.557 for prop, and we take them as known to about ±6%.
bw_trk_mhz moved most, from 9.04 to 10.14 MHz at typical and from 10.46 to 9.61 MHz at fast, with
half and prop within 4% of the earlier runs. Which parameter moves it has not been separated. Lock time follows the
lock band's table entry. A first run that gave band 35 only 4 ns read it 1.2 MHz high at slow and
gave 37.8 µs there.

| Deck | Simulated | CPU minutes, typical | slow | fast |
|---|---|---|---|---|
| dco | 42 ns (39 ns at slow) | 2.51 | 2.18 | 2.36 |
| bbpd_start | operating point | 0.06 | 0.04 | 0.09 |
| bbpd_probe | 19 ns | 0.38 | 0.34 | 0.39 |
| bbpd_sweep | 67 to 71 ns | 1.08 | 1.02 | 1.09 |
| all transistor decks | | 4.03 | 3.59 | 3.94 |
| model runs | | 1.40 | 1.40 | 1.22 |

Under the same load the earlier bench's transistor decks took 6.21, 5.21 and 6.30 CPU minutes.

### Pushing and noise

These runs hold the first `push` deck, which stepped the DCO and the bias alone, and the noise
budget, one run of `signoff sim signoff/doglock.toml model --corner CORNER` at each corner while
other runs kept about six of the eight cores busy. Each run's cells.spice holds div2 as extracted by
Magic and every other block as schematic. The noise entries are the budget's estimates.

| Figure | typical | slow | fast |
|---|---|---|---|
| dco_push_mhz_per_v | -245.6 | -308.1 | -205.2 |
| frequency at the low supply (GHz) | 4.00995 | 3.98047 | 4.02601 |
| frequency at the high supply (GHz) | 3.98060 | 3.94370 | 4.00147 |
| vddosc, low and high (V) | 1.1367, 1.2562 | 1.1367, 1.2561 | 1.1367, 1.2563 |
| dco_push_drift_khz | -66.9 | -76.9 | -40.3 |
| bbpd_sigma_s (fs) | 7.1 | 14.9 | 3.6 |
| refbuf_sigma_s (fs) | 16.6 | 22.0 | 13.5 |
| dco_jitter_s (fs) | 26.6 | 35.0 | 22.7 |
| dco_flicker_hz (MHz) | 11.44 | 5.32 | 19.39 |
| dj_pp_ps | 1.89 | 1.81 | 2.02 |
| lock_time_us | 36.6 | 38.0 | 34.6 |
| bw_acq_mhz (sigma_acq_ps) | 10.40 (3.40) | 10.18 (3.46) | 10.21 (3.65) |
| bw_acq_3db_mhz, bw_acq_peaking_db | 19.18, 20.2 | 19.01, 18.7 | 19.04, 18.9 |
| bw_trk_mhz (sigma_trk_ps) | 6.20 (0.378) | 5.99 (0.364) | 4.70 (0.438) |
| bw_trk_3db_mhz, bw_trk_peaking_db | 14.48, 5.0 | 14.07, 4.7 | 11.05, 3.4 |
| rj_rms_ps (estimate) | 0.115 | 0.112 | 0.145 |
| CPU minutes, `push` deck | 0.48 | 0.52 | 0.47 |
| CPU minutes, the budget's decks | 2.80 | 3.25 | 3.07 |
| CPU minutes, all transistor decks | 5.48 | 6.16 | 5.47 |
| CPU minutes, model runs | 0.67 | 0.79 | 0.58 |

A higher supply lowers the frequency at every corner, by four to six times the 50 MHz/V that the
DCO's operating point is to reach. Every noisy run held its gear over its window, and every
tracking run held lock. With the four noise entries set to 0 in the typical run's params.txt,
model/run.py gave bw_acq_mhz 10.74 and bw_trk_mhz 9.08 (sigma 3.30 and 0.257 ps), so the budget's
noise lowers the tracking bandwidth by a third. With a stand-in detector noise of 0.7 ps (and
refbuf_sigma_s 0.3 ps, dco_jitter_s 0.15 ps, dco_flicker_hz 300 kHz), the same bench gave a tracking
bandwidth of 2.15 to 2.46 MHz with sigma_trk_ps near 1.05, and the same pushing figures.

### Whole-supply pushing

These are schematic figures (div2 extracted by Magic, every other block schematic) from `signoff sim
signoff/doglock.toml model --corner typical` and `--corner slow,fast -j 1`, on commit dd9e392 with
the pushing decks described above and the bias block of that commit, while other runs kept most
cores busy. The first column is the same bench at typical on the unchanged tree, with the first
deck. Between the two typical runs no other figure that the bench prints moved, apart from CPU
times.

| Figure | typical, first deck | typical | slow | fast |
|---|---|---|---|---|
| dco_push_mhz_per_v | -115.09 | -32.38 | -14.93 | -58.37 |
| dco_push_settled_mhz_per_v | | -20.55 | -3.67 | -47.00 |
| dco_push_before_ghz | 3.966100 | 3.961252 | 3.940450 | 3.937455 |
| dco_push_after_ghz | 3.952308 | 3.957415 | 3.938687 | 3.930526 |
| dco_push_settled_ghz | | 3.958798 | 3.940012 | 3.931847 |
| dco_push_drift_khz | 74.8 | 1144.8 | 925.7 | 1229.5 |
| supply before, after, settled (V) | 1.1374, 1.2572 | 1.1334, 1.2519, 1.2528 | 1.1339, 1.2520, 1.2533 | 1.1324, 1.2511, 1.2517 |
| CPU minutes, `push` and `push_settled` | 0.39 | 0.37, 0.26 | 0.41, 0.22 | 0.55, 0.22 |
| CPU minutes, all transistor decks | 6.18 | 6.95 | 5.22 | 6.18 |

The frequency dips during the ramp and then recovers over a few nanoseconds. Read from the typical
run's push.raw with the bench's own fit over 1 ns windows, it is 3.9613 GHz before the step,
3.9514 GHz over 9 to 10 ns, 3.9556 and 3.9568 GHz over the next two nanoseconds, and 3.9588 GHz in
the settled run. vdd_analog follows the source with a time constant of about 1 ns, that of the
decoupling behind its rsil. The figure after the step therefore still rises by about 1 MHz between
the last two windows, and it lies between the dip and the settled figure.

The dco bench's ip case, at band 31 with half the fine array large and an ideal supply, read -22.4,
-7.4 and -52.3 MHz/V 5 ns after the step and -13.6, -0.7 and -42.7 MHz/V settled (CI run of commit
8321cb3). The two benches now agree within about 10 MHz/V. What makes the rest of the difference (the
band and code, the 1 Ω lead with the decoupling, or the converters, tspc16 and the reference path
on the same supply) has not been separated. At fast the figure after the step, -58.4 MHz/V, is
over the plan's 50 MHz/V, and the settled figure is under it.

In the CI run of commit 007861e (the same decks, the 77 pF mirror-gate filter) the model bench read
dco_push_mhz_per_v -23.3, -10.8 and -41.9 MHz/V and dco_push_settled_mhz_per_v -11.4, +0.6 and
-30.4 MHz/V at typical, slow and fast, against -12.6, -2.8 and -34.6 and, settled, -3.6, +4.2 and
-25.0 MHz/V in the dco bench's ip case of the same run.
