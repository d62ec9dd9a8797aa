# Crossings

The sign-off corners pair slow transistors with hot, low-supply and wcs passives, and fast
transistors with cold, high-supply and bcs passives. The specification's ranges also allow the
crossings, and each block's shortest bench runs once at them, outside CI, through the configuration
bench/outside.toml, which defines them as corners:

| Corner | Transistors | Temperature | Supply | Passives |
|---|---|---|---|---|
| slow_cold | ss | -40 °C | 1.14 V | wcs |
| fast_hot | ff | 125 °C | 1.14 V | bcs |
| slow_bcs | ss | 125 °C | 1.14 V | bcs |
| fast_wcs | ff | -40 °C | 1.26 V | wcs |

Each run is `signoff sim bench/outside.toml BENCH --corner CORNER`, on the schematic. A miss stays
on signoff/pending with its figure until it is mended.

## DCO

With the constant-gm bias, the 77 pF mirror-gate filter and the dco bench's supplies carrying a
dc value, commit 007861e (`signoff sim bench/outside.toml dco --corner
slow_cold,fast_hot,slow_bcs,fast_wcs -j 4`, schematic DCO loaded by the extracted div2), the dco
bench runs to its end at all four crossings and meets dco_f_low, dco_f_high and dco_band_overlap at
each. The tail leaves saturation at slow_bcs (tail_margin_v -0.059), where pushing reads
-71.7 MHz/V (listed, crossing_dco_tail_bcs). The table below holds the three corners from the CI
run of the same commit beside the crossings.

| Figure | typical | slow | fast | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|
| f_low_ghz (at most 3.90) | 3.7602 | 3.7221 | 3.7530 | 3.7514 | 3.7173 | 3.8342 | 3.6610 |
| f_high_ghz (at least 4.10) | 4.2865 | 4.3014 | 4.2194 | 4.3558 | 4.1387 | 4.2805 | 4.2513 |
| overlap_min_pct (at least 30), band | 49.4, 36 | 35.0, 20 | 58.7, 58 | 33.8, 36 | 59.2, 58 | 48.6, 40 | 48.1, 58 |
| fine_lsb_khz | 260.9 | 232.8 | 291.6 | 226.0 | 269.4 | 209.4 | 308.7 |
| kdco_half_khz, kdco_prop_khz | 132.9, 127.1 | 115.7, 111.8 | 132.7, 142.0 | 119.4, 113.7 | 128.4, 134.0 | 107.6, 107.6 | 147.4, 134.2 |
| lock_band, lock_fine | 31, 38.7 | 29, 48.6 | 27, 25.5 | 34, 21.5 | 18, 34.8 | 37, 42.3 | 23, 40.2 |
| amp_min_mv | 389 | 344 | 414 | 341 | 400 | 446 | 327 |
| cm_min_v, cm_max_v | 0.788, 0.790 | 0.728, 0.731 | 0.837, 0.848 | 0.714, 0.718 | 0.741, 0.743 | 0.669, 0.674 | 0.892, 0.899 |
| tail_margin_v | 0.151 | 0.081 | 0.166 | 0.054 | 0.056 | -0.059 | 0.268 |
| idd_ma, power_mw | 2.48, 2.98 | 2.30, 2.62 | 2.94, 3.70 | 1.66, 1.89 | 3.72, 4.24 | 3.33, 3.80 | 2.04, 2.57 |
| kitail_mhz_per_ma | -67.4 | -48.9 | -85.3 | -37.5 | -70.3 | -81.4 | -61.9 |
| tail_pn_1mhz_dbc (goal -115) | -116.7 | -120.5 | -113.1 | -124.0 | -113.6 | -113.2 | -118.9 |
| push_ip 5 ns, settled (MHz/V) | -12.6, -3.6 | -2.8, +4.2 | -34.6, -25.0 | -19.4, -4.9 | -12.4, -7.1 | -71.7, -68.4 | -13.3, +2.2 |
| push_held 5 ns, settled (MHz/V) | -10.5, -1.4 | -0.1, +7.2 | -33.1, -23.5 | -18.2, -3.5 | -10.6, +7.5 | -68.5, -64.8 | -12.4, +3.2 |
| push_worst_mhz_per_v (goal 50) | 12.6 | 7.2 | 34.6 | 19.4 | 12.4 | 71.7 | 13.3 |
| settle_margin_ns | 0.024 | 0.039 | 0.109 | 0.069 | 0.135 | 0.148 | 0.022 |
| tank low, high (V) | 0.397, 1.189 | 0.358, 1.095 | 0.405, 1.280 | 0.358, 1.067 | 0.340, 1.156 | 0.221, 1.137 | 0.541, 1.243 |

idco moves 0.22 to 0.45% from 1.14 to 1.26 V at all seven points (`signoff sim bench/outside.toml
bias_supply --corner ...`, row bias_idco_supply, commit 007861e), and the bias bench meets every
row at the seven points (`signoff sim bench/outside.toml bias`, same commit).

With idco from a mixed current law (the constant-gm current and a threshold-referenced loop, an
attempt taken back after its CI run, doc/dco.md) and the 77 pF mirror-gate filter, commit d56c2f3
(`signoff sim bench/outside.toml dco --corner slow_cold,fast_hot,slow_bcs,fast_wcs -j 4`,
schematic DCO loaded by the extracted div2), the dco bench ran to its end at all four crossings
and met dco_f_low, dco_f_high and dco_band_overlap at each. The tail stayed in saturation at every
one, and the tail path met its -115 dBc/Hz goal at 1 MHz.

| Figure | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|
| f_low_ghz (at most 3.90) | 3.7510 | 3.7831 | 3.8763 | 3.6731 |
| f_high_ghz (at least 4.10) | 4.3548 | 4.2303 | 4.3392 | 4.2634 |
| overlap_min_pct (at least 30), band | 33.6, 20 | 60.2, 36 | 50.1, 40 | 49.6, 58 |
| fine_lsb_khz | 224.8 | 281.6 | 221.9 | 302.2 |
| kdco_half_khz, kdco_prop_khz | 113.0, 113.4 | 136.6, 139.4 | 117.2, 116.6 | 139.0, 144.9 |
| amp_min_mv | 343 | 331 | 392 | 299 |
| cm_min_v, cm_max_v | 0.714, 0.717 | 0.795, 0.796 | 0.707, 0.711 | 0.906, 0.910 |
| tail_margin_v | 0.054 | 0.197 | 0.036 | 0.288 |
| tail_pn_1mhz_dbc (goal -115) | -123.7 | -115.5 | -115.4 | -124.2 |
| push_ip 5 ns, settled (MHz/V) | -20.4, -4.2 | -1.3, +6.9 | -37.4, -29.6 | -13.5, +5.1 |
| push_held 5 ns, settled (MHz/V) | -19.1, -2.7 | +0.1, +15.5 | -34.6, -26.6 | -13.3, +5.5 |
| push_worst_mhz_per_v (goal 50) | 20.4 | 15.5 | 37.4 | 13.5 |
| settle_margin_ns | 0.038 | 0.174 | 0.002 | 0.068 |
| cpu_min | 15.6 | 14.8 | 15.1 | 15.2 |

With that law idco moved 0.14 to 0.25% from 1.14 to 1.26 V at all seven points (`signoff sim
bench/outside.toml bias_supply --corner ...`, row bias_idco_supply, commit d56c2f3).

With the constant-gm law alone, commit 8321cb3 (`signoff sim bench/outside.toml dco --corner
slow_cold,fast_hot,slow_bcs,fast_wcs -j 2`), the bench met the three rows at fast_hot, slow_bcs and
fast_wcs, with least overlaps of 59.6, 48.6 and 47.8%. At slow_cold it stopped in its noise run's
operating point after the range run, whose data read 33.2% of least overlap, and the tail left
saturation at slow_bcs (tail_margin_v -0.064), where pushing read -91.4 MHz/V.

The earlier bank, with the DCO's operating point of commit e672837 (`signoff sim
bench/outside.toml dco --corner slow_cold,fast_hot,slow_bcs,fast_wcs`, schematic DCO loaded by the
extracted div2).

| Figure | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|
| f_low_ghz (at most 3.90) | 3.7618 | 3.7124 | 3.8336 | 3.6666 |
| f_high_ghz (at least 4.10) | 4.3572 | 4.1285 | 4.2759 | 4.2431 |
| overlap_min_pct (at least 30) | **7.81** (band 31) | 67.20 | 61.19 | 34.07 |
| fine_lsb_khz | 214.4 | 370.6 | 281.8 | 291.9 |
| amp_min_mv | 308 | 399 | 444 | 329 |
| tank low and high (V) | 0.378, 1.054 | 0.333, 1.155 | 0.219, 1.138 | 0.540, 1.240 |
| common mode (V) | 0.709 to 0.721 | 0.739 to 0.744 | 0.668 to 0.674 | 0.892 to 0.898 |
| tail_margin_v | 0.046 | 0.050 | **-0.060** | 0.270 |
| idd_ma | 1.52 | 3.74 | 3.33 | 2.03 |
| kitail_mhz_per_ma | -24.6 | -99.6 | -61.0 | -57.0 |
| tail_pn_1mhz_dbc, estimate | -127.1 | -108.8 | -114.5 | -118.5 |
| push_mhz_per_v, settled (fast part) | -41.4 (-1.7) | -148.3 (-20.6) | -255.4 (-76.7) | -61.0 (-9.5) |
| settle_margin_ns | 0.019 | 0.272 | 0.049 | 0.038 |
| CPU minutes | 13.2 | 13.3 | 12.7 | 13.4 |

- slow_bcs now reaches 3.83 GHz, inside dco_f_low, which the earlier DCO missed.
- At slow_cold two adjacent bands overlap by only 7.8% (band 31, where the five low bits turn off
  and bit 5 turns on), under the row's 30%. The low bits step less than their binary share
  there (bit 0 steps 9.2 MHz against 11.1 ideal on the 3.8 pF netlist). This is listed.
- At slow_bcs the tail's least voltage over the cycle is 60 mV under its saturation edge, with
  the tank's common mode at its lowest (0.67 V) and the most current (3.33 mA). This is listed.
- The waits after a code change now leave a positive margin at every crossing.

The earlier DCO, with its tail in triode, read as follows (bench dco, commit c15a76e).

| Figure | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|
| f_low_ghz (at most 3.90) | 3.8562 | 3.8370 | **3.9865** | 3.7175 |
| f_high_ghz (at least 4.10) | 4.3614 | 4.2052 | 4.3845 | 4.2048 |
| overlap_min_pct (at least 30) | 31.3 | 65.6 | 65.7 | 42.7 |
| fine_lsb_khz | 190.6 | 323.7 | 266.1 | 255.2 |
| amp_min_mv | 408 | 499 | 453 | 469 |
| idd_ma | 2.18 | 4.39 | 3.15 | 3.15 |
| kitail_mhz_per_ma | -98.5 | -27.2 | -54.5 | -64.9 |
| tail_jitter_ps (estimate) | 1.03 | 0.33 | 0.39 | 0.83 |
| settle_margin_ns | **-0.47** | 0.53 | 0.002 | **-0.38** |
| CPU minutes | 15.7 | 15.7 | 16.0 | 16.3 |

- At slow_bcs the lowest band sits at 3.987 GHz, over the 3.90 GHz of dco_f_low. The ss devices
  and the bcs MIM capacitors both lower the tank capacitance, so the range moves up by about
  180 MHz against slow. 4.0 GHz is still inside the range there, with 13 MHz below it, so the
  loop can lock, but the row's range is missed. This is listed.
- At slow_cold and fast_wcs the bench's waits after a code change are shorter than the settling
  that it measured, by up to 0.47 ns, so their figures may read slightly off. The waits are set
  from typical and slow.
- At slow_cold the fine step falls to 190.6 kHz and the overlap to 31.3%, the thinnest margin
  seen. The tail sensitivity nearly doubles there, and so does the tail's jitter estimate.

## CML divider on its extracted layout

Bench div2 (bench/div2.py), `signoff sim bench/outside.toml div2 --corner
slow_cold,fast_hot,slow_bcs,fast_wcs`, with the divider extracted by Magic. Its short tank run
at band 36 gives the clock's common mode and amplitude, and the sweep takes them through 50 Ω.
The figures are from commit c15a76e, whose converter loads each output with a 4 µm pair. The
same run at commit 54688bd, with the earlier converter's 2 µm pair, read the swings of the row
marked so and the same figures in every other row.

| Figure | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|
| tank frequency at band 36 (GHz) | 4.036 | 3.969 | 4.127 | 3.891 |
| tank common mode, amplitude a side (V) | 0.541, 0.414 | 0.532, 0.502 | 0.489, 0.458 | 0.696, 0.474 |
| fmax_ghz (at least 4.9) | 5.5 | 5.5 | 5.5 | 5.5 |
| swing i / q at 4.0 GHz (mV, interface 270) | **222** / 238 | 410 / 431 | **254** / 273 | 310 / 330 |
| swing i / q at 4.9 GHz (mV) | 194 / 209 | 388 / 412 | 216 / 232 | 286 / 307 |
| swing i at 4.0 and 4.9 GHz, earlier converter (mV) | 225, 200 | 412, 392 | 257, 223 | 312, 290 |
| hold-point swing ISS·RD (mV) | 250 | 437 | 372 | 304 |
| regen_gain (1.5 to 2.0 at typical) | 1.57 | 1.63 | 1.48 | 1.72 |
| ISS (µA) | 812 | 1640 | 1378 | 992 |
| CPU minutes (commit c15a76e) | 1.38 | 1.31 | 1.26 | 1.40 |

- At slow_cold the latch's ISS·RD is 250 mV, and in operation latch i swings 222 mV at 4.0 GHz.
  The constant-gm bias holds ISS·RD in proportion to 1/(µR), which falls at -40 °C with wcs
  resistors, and the tank's 0.41 V amplitude steers the clock pair less than at the sign-off
  corners. This is listed.
- At slow_bcs the tank sits lowest (0.489 V common mode), the tail node at 0.166 V, and latch i
  swings 254 mV at 4.0 GHz. This is listed with slow_cold. Both wait for the DCO's operating
  point, which raises the common mode.
- The divider divides to the top of the sweep at every crossing.

## CML divider, output duty and tspc16 on the schematic divider

These runs were made before div2's layout entered the benches, on the schematic with its wire
estimates, with the fixed clock sine of the old div2 and duty decks and the earlier converter.
The divider's rows are superseded by the section above, and the duty and converter-edge rows by
the last section, on the present converter.

| Figure | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|
| div2 fmax_ghz (at least 4.9) | 5.5 | 5.5 | 5.5 | 5.5 |
| div2 regen_gain (1.5 to 2.0 at typical) | 1.57 | 1.63 | 1.48 | 1.72 |
| div2 swing_mv (300 to 400 at typical) | **250** | 437 | 372 | 304 |
| div2 ISS (µA) | 812 | 1640 | 1378 | 992 |
| duty over the corner (47 to 53%) | 48.55 | 50.65 | 50.20 | 50.13 |
| duty, 30 mismatch samples | **45.33 to 52.78 (2 outside)** | 49.20 to 52.20 | 48.00 to 52.43 | 48.95 to 51.48 |
| tspc16 count_ok | 1 | 1 | 1 | 1 |
| fdiv rise, fall (ps, at most 100) | 61, 65 | 52, 58 | 71, 75 | 39, 41 |
| converter edges into tspc16 (ps, at most 40) | **69, 63** | **59, 48** | **73, 64** | **45**, 39 |

- The div2 bench's hold point failed at slow_cold in its first run: with the clock parked, the
  converter and tspc16's first stage formed a high-gain loop with no DC point found. The hold
  point now holds tspc16 in reset, and the figures above are from the run after that change.
- At slow_cold the swing is 250 mV, under the interface table's 270 mV. The constant-gm bias
  holds ISS·RD in proportion to 1/(µR), and with µ raised at -40 °C and wcs resistors it falls
  to 812 µA a latch. This is listed.
- The regeneration gain and the swing are sizing rows held at typical. At the other crossings
  they lie within the interface's 270 to 480 mV, and the gain of 1.48 at slow_bcs still
  regenerates.
- At slow_cold the duty over the corner is 48.55%, and with σ of 1.7% two samples fall below
  47%. The converter's slicing inverter barely amplifies there (0.24 to 0.75 V out), so its
  single-ended output keeps an even-order distortion. This is listed.
- A candidate converter input stage was run through the benches from a copy of commit fca7d7c:
  a 4 µm pair, a 200 µA tail (xmt 10 µm), 2.5 kΩ loads (rppd 4.75 µm long) and the restoring
  inverters' PMOS at 2.25 µm. It mends slow_cold but moves the centre up at the sign-off
  corners, where the duty_mismatch rows are held (the committed converter reads 49.68 to 50.20%
  over the three corners), so it was not taken:

  | Duty (%) | slow_cold | typical | slow |
  |---|---|---|---|
  | committed converter, 30 samples | 45.33 to 52.78 | 48.13 to 51.23 | 47.98 to 52.13 |
  | candidate, corner | 49.55 | 50.55 | 51.00 |
  | candidate, 30 samples | 47.20 to 51.83 | 49.05 to 51.98 | 48.93 to 52.83 |

  The spread at slow_cold fell from 7.5 to 4.6 points, but slow's highest sample came within
  0.17 points of 53%. A smaller PMOS in the restoring inverters would move the three centres
  together (not run), so the slow_cold spread itself must fall further before one centre serves
  all three. The candidate's
  edges into tspc16 were 59.9/43.2 ps at typical and 70.1/62.2 ps at slow, as before.
- tspc16 at fast_hot first read one period of 15 converter edges. The deck's count lost a
  crossing in the time step of its td; every ck cycle was full swing, and the mended count reads
  16 edges and 32 input cycles in every period at every crossing.
- The converter's edges into tspc16 miss the interface table's 40 ps at every corner run, as at
  typical and slow.

## Detector, reference buffer and bias

Decks tb/bbpd.sp, tb/refbuf.sp and tb/bias.sp, benches bbpd, refbuf and bias of bench/outside.toml.
The bbpd deck drives the detector from stand-in edges rather than its own drivers, so its offset is
not the one the loop sees (between its own drivers the model bench reads -2.16, +1.31 and +0.18 ps
at typical, slow and fast).

| Figure | typical | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|---|
| bbpd offset, hysteresis (ps) | -8.71, 0.52 | **-15.42**, 0.63 | -5.45, 0.54 | **-12.67**, 0.63 | -5.37, 0.46 |
| bbpd ±2 ps decision | **missed** | **missed** | **missed** | **missed** | **missed** |
| bbpd delay at 2 and 20 ps (ps) | 195, 289 | 267, 466 | 191, 261 | 278, 437 | 143, 201 |
| refbuf rise, fall (ps) | 34.4, 32.0 | 38.8, 37.0 | 35.1, 35.0 | 46.5, 44.2 | 26.8, 25.3 |
| refbuf duty, delay | 50.07%, 186 ps | 49.96%, 235 ps | 50.18%, 161 ps | 50.08%, 225 ps | 50.04%, 151 ps |
| bias iref, idco (µA) | 49.9, 99.3 | 31.7, 63.1 | 79.4, 156.1 | 72.0, 139.4 | 36.9, 73.6 |
| bias start-up after en (ns) | 27.4 | 51.8 | 44.8 | 47.4 | 32.1 |

The detector's switching point between its own drivers (bench bbpd_offset, `make offset`, 0.5 ps a
reference cycle) was run at slow, fast, slow_cold and fast_hot from commit fca7d7c:

| Corner | Switching point | Notes |
|---|---|---|
| fast | +0.64 ps, bracket 0.47 ps | |
| fast_hot | +5.4 ps, bracket 0.01 ps | the reference buffer's drift carried the error up from -5.8 to +11.0 ps and back down to -9.7 ps, and both passes switched between 5.39 and 5.40 ps |
| slow | none printed | the decisions overlap: early up to +1.16 ps, late from +0.70 ps, so the script stops |
| slow_cold | none printed | the sweep's transient stopped with "timestep too small" |

The offset at fast_hot is as large as the tracking limit cycle, as the review found at ss and
-40 °C. slow_bcs and fast_wcs were not run.

## Reference spur

Bench spur (bench/spur.py), the whole IP on a 1 nH, 0.5 Ω supply lead with the fine code
switching at every reference edge, with the DCO of commit e672837 (`signoff sim bench/outside.toml
spur --corner slow_cold,fast_hot,slow_bcs,fast_wcs`, div2 extracted, every other block schematic).

| Figure | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|
| ref_spur_dbc (at most -40) | -79.12 | -84.91 | -81.30 | -84.43 |
| CPU minutes | 4.44 | 4.51 | 5.83 | 7.10 |

## Loop model and noise budget

Bench model (block decks, the noise budget's decks, then the loop model) with the DCO of commit
e672837 (`signoff sim bench/outside.toml model --corner slow_cold,fast_hot,slow_bcs,fast_wcs`).
Every figure of the budget is an estimate.

| Figure | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|
| rj_rms_ps, estimate (at most 1.5) | stopped | stopped | 0.124 | 0.076 |
| largest random source | | | DCO core | DCO core |
| DCO core, tail at 1 MHz (dBc/Hz) | | | -115.6, -113.5 | -117.9, -118.1 |
| dj_pp_ps (at most 3) | | | 1.97 | 2.08 |
| lock_time_us (at most 100) | | | 36.6 | 38.5 |
| bw_acq_mhz, peaking (dB) | | | 10.31, 19.6 | 10.61, 21.9 |
| bw_trk_mhz, peaking (dB) | | | 9.51, 15.2 | 7.87, 9.3 |
| dco_push_mhz_per_v (fast part) | | | -132.2 | -99.3 |

- At slow_cold and fast_hot the bench stopped in its detector deck: the sweep of the start error
  never crossed the detector's switching point. This is the detector's offset at the crossings
  (bbpd_offset_corners), and it is listed (crossing_model_detector).
- At slow_bcs the tracking gear peaks by 15.2 dB, against 5 to 10 dB at the three corners.

## Still to run

- The settle and cycles benches, which hold the whole loop's behaviour, were not run at the
  crossings.
- The div2, duty and tspc16 benches below were run with the earlier DCO. They take their clock
  from the DCO's own tank, whose common mode at the crossings is now 0.67 to 0.90 V, and were
  not run again.

## The converter at the cold corner

At slow_cold the earlier converter's slicing inverter barely amplified (0.24 to 0.75 V out), and
its duty read 46.58 to 51.35% in 30 samples. The converter of commit 9b287a9 gives the input stage
and the slicer the gain that holds it. Its sizes against the earlier cell:

| Device | earlier | commit 9b287a9 |
|---|---|---|
| input pair xm1, xm2 | 2 µm | 4 µm |
| tail xmt | 5 µm, 100 µA | 7.5 µm, 150 µA |
| loads xra, xrb (rppd, w 0.5 µm) | l 9.5 µm, 5 kΩ | l 6.33 µm, 3.35 kΩ |
| coupling xca, xcb (cap_cmim) | 6 by 6 µm | 8 by 8 µm |
| slicer xna/xpa, xnb/xpb | 2 µm (NMOS l 0.26 µm) | 4 µm (NMOS l 0.26 µm) |
| slicer feedback xrfa, xrfb (rhigh, w 0.5 µm) | l 17 µm, 55 kΩ | l 6 µm, 20 kΩ |
| restoring PMOS xpja, xpjb | 2.1 µm, l 0.13 µm | 3.35 µm, l 0.2 µm |

The restoring PMOS is drawn at 0.2 µm, where the halo leaves it stronger at -40 °C against the
slicer's 0.13 µm PMOS than at the other corners, which cancels the lower duty that the input pair
and slicer leave at slow_cold. The bias deck's and the dco bench's copies of the two converter
tails follow at 7.5 µm.

The duty bench (bench/duty.sp) now holds the DCO, its coil and the bias block at band 36 and half
the fine code, so div2 is clocked by the corner's own tank, and it reads the duty over six output
periods from the first rising edge after 6 ns, failing a window whose two halves differ by more
than half a point. Runs of `signoff sim signoff/doglock.toml duty` and `signoff sim
bench/outside.toml duty`, div2 extracted, the converters and buffer schematic, made from a working
copy whose converter and duty deck are those of commit 9b287a9:

| Duty (%) | typical | slow | fast | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|
| over the corner | 49.66 | 50.33 | 49.90 | 50.04 | 49.82 | 50.91 | 49.96 |
| 30 samples | 48.70 to 50.95 (σ 0.54) | 48.82 to 52.38 (σ 0.88) | | 47.45 to 52.14 (σ 1.32) | | | |

The slow_cold samples are a recorded run at commit 9b287a9: `signoff sim bench/outside.toml duty
--corner slow_cold --samples 30 -j 3` read 50.04% over the corner and 47.45 to 52.14% over the 30
samples (σ 1.32%, seed 1), every sample within 47 to 53%, in 6.1 minutes of wall time and 11.9 CPU
minutes beside a CI run. There the tank sits at 0.541 V common mode and 414 mV a side, and the
converter draws 348 µW with a delay of 293 ps.

Each converter draws 594 µW at typical (795 µW at fast) against the plan's 0.6 mW, and its delay
is 196 ps at typical and 293 ps at slow_cold. In bench tspc16 of bench/outside.toml at the three
corners and four crossings, tspc16 counts every period at 4.0 and 4.4 GHz, and the converter's
edges into it are still over the interface table's 40 ps:

| Edge into tspc16 (ps, rise/fall) | typical | slow | fast | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|
| commit 9b287a9 | 60.2/45.8 | 70.2/64.6 | 44.9/39.6 | 63.0/56.5 | 58.4/56.0 | 72.1/66.3 | 44.4/40.1 |

The record of attempts at the cold corner, all on the extracted divider in the deck that holds
the DCO (outside sign-off):

- The earlier converter read 49.28 to 50.78% over the corners but 46.58 to 51.35% in 30
  samples at slow_cold.
- A first candidate (a 4 µm pair, 200 µA, 2.5 kΩ) moved the centre up about 0.8 points at
  typical and slow, and was not taken.
- The converter above with its restoring PMOS at 3.25 µm read 47.08 to 51.75% at slow_cold,
  0.08 points inside the limit. At 3.35 µm it is centred, as in the table.
- Tried and dropped: no input pair (45.6% at slow_cold), a latch at the slicer outputs (stopped
  toggling at slow_cold), a stronger cross-coupled pair (wider spread), every inverter at 0.2 µm
  (47.5% at slow_cold), one half only (σ 1.6 at slow_cold), and a driver twice as wide (edges
  into tspc16 of 57/53 ps at slow for 64 µW more).

The record of attempts at the edges into tspc16: the earlier converter (61/44 ps at typical,
71/63 ps at slow), its driver drawn twice as wide (57/53 ps at slow), and the converter above
(60/46 and 70/65 ps). The driver's 2.4 µm PMOS into tspc16's 6.5 µm of clock gate and 3 fF of
wire sets about 60 ps, and a wider or tapered driver costs power over the plan's 0.6 mW a
converter. tspc16 counts every period at every corner and crossing run, so the edge stays listed
(c2c_edges).

With mismatch drawn in obuf alone (12 samples at slow_cold, runs made while the converter was
being sized), the duty's σ is 0.70 to 0.79 points, the largest single share.
