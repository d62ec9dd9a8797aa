# Reference spur

The spur bench (bench/spur.py) runs the whole analog IP of analog/core.sp as transistors on one
supply lead, with the fine code switching at every reference edge as the tracking gear switches
it. The loop is open. clk_out is read over a whole number of reference periods, and the largest
sideband at 125 MHz from its carrier is the figure spur.ref_spur_dbc. The row ref_spur holds it
at or below -40 dBc at every corner, and ref_spur_stretch at or below -45 dBc.

The deck is the loop bench's own. It holds the DCO with its coil, div2, both converters, tspc16,
obuf into 100 fF, the detector, the reference buffer and the bias, with the same reference source,
code drivers, step, trtol and .save as bench/loop.py. Only the supply differs.

## Supply network

| Element | Value |
|---|---|
| bench source | the corner's vdd |
| series resistance | 0.5 Ω |
| series inductance | 1 nH |
| IP's own decoupling | 448 pF from vdd to vss, 407 pF of it behind 1.6 Ω (analog/core.sp) |

The IP's pin is the vdd node of the core instance. Every block, the detector and the reference
buffer among them, draws its current through the lead.

## Decoupling

At its operating point the IP holds only about 1 pF of its own from vdd to vss. An AC analysis of
the whole IP at rest on the lead at typical, without decoupling, puts the pin's impedance peak at
25.7 Ω near 5.0 GHz, with 13.8 Ω at 2 GHz and 24.5 Ω at 4 GHz. At the lock code on that supply
the probe read the DCO 5.4 MHz (20 LSB) fast, against 1.2 MHz with the decoupling below. We added
three kit devices to core.sp:

- 800 thin-oxide NMOS capacitors (sg13_lv_nmos, w 10 µm, l 4 µm, one instance with m), 407 pF at
  1.2 V in inversion, behind a 1.6 Ω rsil (w 50 µm, l 10 µm)
- 80 more of the same capacitor straight across the supply, 41 pF

The gate area is 35,200 µm² (12.7 fF/µm² on the plain card), and the rsil adds 500 µm². At typical
the kit model gives 17 nA of gate current a device, about 15 µA in all. The three instances add a
few unknowns to every deck that holds core.sp, because m multiplies a device without adding nodes.

Without the rsil the 448 pF would resonate with the lead near 240 MHz, and by hand calculation
the peak would reach about 4.7 Ω, since the IP's blocks are mostly tail-fed and damp it little.
The rsil is sized near the characteristic impedance of the lead with the bulk capacitor (about
1.6 Ω), which flattens the peak. The small capacitor without a resistor keeps the impedance low at the dividers'
rates, where the bulk branch looks like its resistor. We placed the resonance above 125 MHz,
because one below it would need several nF.

In a copy of the bench with its offset limit lifted, the IP without decoupling read -76.52 dBc at
typical, with 126.6 mV of peak-to-peak ripple at the pin over the window, against -79.70 dBc and
4.2 mV with it.

Each run prints the impedance at the pin of the lead and the decoupling (supply_*_ohm), from an
AC analysis of the two alone at the corner. The whole IP at rest has no operating point that
ngspice finds at slow_cold, and the rest of the IP adds only about 1 pF. The peak stays between
1.87 and 2.32 Ω over the corners and crossings, at 251 to 603 MHz, and the pin reads 1.0 to 1.1 Ω
at 125 MHz, set mostly by the lead itself.

Note that the plain card is quasi-static, so it shows none of the channel resistance of a 4 µm
gate. On silicon that resistance adds about 0.1 Ω to the bulk branch, which damps a little more.

## Code pattern

In the tracking gear the thermometer holds the integer part of the integrator, half its first
fractional bit, and prop follows early (doc/ctrl.md). The code switches at every edge when the
integrator sits on the boundary of n LSB and early changes every cycle. The integrator then moves
between n - 1/64 and n LSB, so at one edge fine[n-1] and prop rise while half falls, and at the
next edge all three go back. The code alternates between n - 0.5 and n + 0.5 LSB, which is 1 LSB
peak to peak about the mean code n, and three lines switch at every edge.

The lines are driven from PWL sources through the loop deck's driver resistance (1400 Ω) with
30 ps edges. Each edge starts 2 ps after clk_ref crosses vdd/2, the delay of the loop deck's bridges
behind ctrl. The bench measures the lag of every code edge behind its clk_ref edge in the run and
fails when one strays more than 10 ps from 2 ps.

## Sequence

1. The lock point is measured as in the cycles bench (loop.lock_point, 4 ns a code, ideal supply),
   and the mean code n is the nearest whole LSB. When the guessed band alone misses 4.0 GHz, as it
   does at slow_cold and fast_wcs, its neighbours are measured too.
2. An operating point on the lead gives each converter's coupling node, and every divider node is
   preset as in the cycles bench.
3. A 5 ns probe at the low code of the pattern gives the DCO frequency on the lead, the clk_ref
   latency and the phase of fdiv. When the mean code runs more than half an LSB from 4.0 GHz it is
   retrimmed by whole LSB and probed again, up to three probes, each retrim taken from the slope
   of the last two probes. The lock-point sweep's own slope is not used after the first probe,
   because the DCO's mirror gate drifts between the sweep's points (doc/dco.md); at fast the
   sweep's slope read 0.17 MHz a LSB against the bench dco's 0.31. With the earlier DCO the probe
   read the DCO 0.1 to 1.8 MHz fast of the lock point measured on the ideal supply, and with the
   present one 3.0 MHz at fast. A mean code more than 16 LSB off after the last probe fails the
   bench.
4. The reference is moved so that its first clk_ref edge falls on an fdiv edge, as in lock, and the
   coupling node's preset follows the drift seen in the probe. The code pattern starts at that edge.
5. The spur run lasts 2 reference periods to settle and 16 periods of window. At typical the
   pin's mean level is steady from the first period.

Because the loop is open, the DCO keeps its own offset from 4.0 GHz and fdiv drifts against
clk_ref by up to about 1 ps a cycle. The bench prints the DCO's offset and the detector error at
the first and last edge of the window.

## Method

The spectrum is taken from the waveform of clk_out over the window of 16 reference periods
(128 ns, 7.8 MHz a bin). The waveform is resampled at 1 ps, its mean removed, and weighted by a
four-term Blackman-Harris window. The carrier frequency comes from a least-squares line through
the rising edges of clk_out in the window, which takes out the DCO's offset. Each tone is then
evaluated by a DFT at exactly its own frequency (the carrier, and the carrier plus and minus
each offset), so no tone loses level to scalloping wherever the carrier falls between bins.
Every offset is a whole number of bins, so the carrier's leakage there sits on a zero of the
window.

| Figure | Meaning |
|---|---|
| ref_spur_dbc | the larger of the two sidebands at ±125 MHz from the carrier |
| spur_upper_dbc, spur_lower_dbc | each sideband at ±125 MHz |
| half_rate_upper_dbc, half_rate_lower_dbc | sidebands at ±62.5 MHz, the alternating code's fundamental |
| twice_rate_upper_dbc, twice_rate_lower_dbc | sidebands at ±250 MHz |
| floor_dbc | the highest of the four levels at ±93.75 and ±156.25 MHz, where no tone of the pattern falls |
| ripple_125_mv, ripple_250_mv | peak amplitude of the pin's tone at 125 and 250 MHz, its drift removed |
| ripple_pp_mv | peak-to-peak ripple at the pin over the window |
| supply_peak_ohm, supply_peak_mhz | the peak of the pin's impedance and its frequency |
| supply_125m_ohm, supply_250m_ohm, supply_2g_ohm, supply_4g_ohm | the pin's impedance at those frequencies |
| carrier_ghz, dco_error_mhz | clk_out's frequency, and the DCO's offset from 4.0 GHz |
| code_lag_min_ps, code_lag_max_ps | lag of the code edges behind their clk_ref edges |
| pin_v, supply_ma, power_mw | the pin's mean level and the lead's current and power over the window |
| cpu_min | CPU time of every deck of the bench |

A level at ±31.25 MHz is not used for the floor, because the carrier's slow drift (about
0.4 MHz a µs at typical) leaks there.

The measurement is checked in tests/test_spur.py on 2 GHz square waves sampled at uneven steps,
with phase and amplitude modulation chosen to give sidebands of -40 and -60 dBc on either side.

## Results

The table below was made with the earlier DCO, whose tail ran in triode; the present DCO's figures
are given after it. Every run simulated div2 as extracted by Magic (the second line of its cells.spice) and every
other block from its schematic. The runs used the corners of signoff/doglock.limits.toml and the
crossings of bench/outside.toml with the spur entry of signoff/doglock.toml, as
`signoff sim bench/outside.toml spur --corner CORNER`. Sidebands are in dBc at 2 GHz, upper and
lower.

| Corner | ref_spur_dbc | ±125 MHz | ±62.5 MHz | ±250 MHz | Floor | Ripple at 125 MHz | Supply peak | DCO offset | CPU |
|---|---|---|---|---|---|---|---|---|---|
| typical | -79.70 | -81.58, -79.70 | -63.40, -63.37 | -64.24, -63.77 | -96.1 | 16.0 µV | 1.93 Ω at 316 MHz | -0.31 MHz | 4.77 min |
| slow | -80.35 | -80.46, -80.35 | -63.26, -63.22 | -62.26, -62.84 | -107.1 | 14.3 µV | 2.32 Ω at 603 MHz | -0.32 MHz | 4.21 min |
| fast | -81.26 | -81.26, -81.62 | -62.88, -62.86 | -67.09, -66.98 | -98.2 | 18.0 µV | 1.96 Ω at 251 MHz | -0.10 MHz | 4.81 min |
| slow_cold | -77.80 | -77.80, -77.96 | -65.66, -65.64 | -59.51, -59.72 | -105.9 | 15.2 µV | 1.97 Ω at 288 MHz | -0.46 MHz | 4.49 min |
| fast_hot | -81.90 | -82.13, -81.90 | -61.53, -61.51 | -66.08, -65.38 | -99.0 | 14.5 µV | 1.96 Ω at 389 MHz | -0.35 MHz | 4.65 min |
| slow_bcs | -77.53 | -77.69, -77.53 | -63.33, -63.29 | -60.36, -60.80 | -102.8 | 15.8 µV | 2.02 Ω at 372 MHz | -0.32 MHz | 4.35 min |
| fast_wcs | -82.24 | -82.24, -82.36 | -63.46, -63.45 | -67.27, -67.10 | -97.6 | 16.4 µV | 1.87 Ω at 282 MHz | +0.61 MHz | 5.27 min |

With the present DCO, bench spur in the CI run of commit 398866d read -80.87 (typical), -83.98
(slow) and -84.35 dBc (fast), in 5.28, 5.16 and 5.41 CPU minutes. At the crossings it read -79.12
(slow_cold), -84.91 (fast_hot), -81.30 (slow_bcs) and -84.43 dBc (fast_wcs) at commit e672837,
before the probe was repeated.

The worst reference spur is -77.5 dBc at slow_bcs, 37.5 dB inside the row and 32.5 dB inside the
stretch row. We note the following:

- With the codes held at the mean code (`python3 bench/spur.py --static` at typical) the spur reads
  -82.90 dBc (-84.29 upper). The code lines therefore add about 3 dB at 125 MHz, and the rest comes
  from the other blocks.
- The ±62.5 MHz sidebands (-61.5 to -65.7 dBc) are the alternating code's own tone, close to the
  -63.5 dBc expected from 1 LSB of square-wave FM. With the codes held they fall to -95 dBc.
- The pin's ripple at 125 MHz is 14 to 18 µV. Through the DCO's supply pushing (about 196 MHz/V at
  typical) that would give about -104 dBc, so the supply is not the spur's path.
- The ±250 MHz sidebands (-59.5 to -67.3 dBc) are the largest of all at slow, slow_cold and
  slow_bcs, and they are unchanged with the codes held (-63.78 dBc at typical). The pin's 250 MHz
  ripple of 0.15 to 0.19 mV would give about -90 dBc through the pushing, so these tones reach the
  tank another way, most likely from the dividers. No row judges them, but they belong beside the reference spur in
  the datasheet.
