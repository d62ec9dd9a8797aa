# Loop model

The model (model/doglock_model.sv) is the doglock loop at the level of reference edges, with real
arithmetic around the ctrl RTL itself. It runs in Icarus (`iverilog -g2012`, `vvp`). The
reference, the DCO, the dividers and the detector are written as their equations, and ctrl closes
the loop exactly as it does on silicon, through early, fdiv and its code outputs. The model reads
its parameters from a params.txt, which the model bench writes from the block simulations of a
corner. tests/cases/model_params_typical.txt is a hand-written stand-in for the typical corner.

## Equations

**Reference.** ref_in is a 125 MHz square wave (ref_hz) and clk_ref follows it after ref_delay_s.
Both ctrl and the detector run on clk_ref, so ref_delay_s moves only the time stamps and nothing
in the loop.

**DCO.** The model reads the code lines as the transistor DCO does. F(b) is the frequency of band b
with every fine, half and prop line low, linear between the listed bands, and

    f(b, n, h, p) = F(b) + (F(b) / dco_fine_ref_hz)^3 (n dco_fine_hz + h dco_half_hz + p dco_prop_hz)

where n is the number of high fine lines and h, p are the half and prop line levels. The fine
units have their gate on the tank, so a unit is large while its line is low and each step is
positive. ctrl drives every line as the complement of its bit, so a larger integrator still
lowers the frequency. The model holds no polarity of its own, and a table of the wrong sign
makes the loop run away from lock. The unit steps scale with f^3 because df/dC does at a fixed
inductance. The codes are read just after
each clk_ref rising edge, and the frequency settles to the new value with a first-order response,

    f(s) = f1 + (f0 - f1) exp(-s / dco_settle_s)
    phi(s) = phi0 + f1 s + (f0 - f1) dco_settle_s (1 - exp(-s / dco_settle_s))

so the phase phi (DCO cycles) is exact between code changes. The DCO runs while bias_en and dco_en
are both high and starts at once at its frequency. Its analog start-up is not modelled, because
ctrl's own waits (64 cycles to dco_en, 128 to div_en) cover it.

**DCO noise.** Each reference period the DCO runs at a fractional frequency error y, held for the
period and added to the target frequency of the codes (f1 + 4.0 GHz y), so it settles in with the
codes. y has two parts:

- White FM, drawn afresh each period with rms dco_jitter_s / T (T = 1/ref_hz). The free-running
  DCO's timing then walks by dco_jitter_s rms a period, and its fractional frequency density is
  h0 = 2 dco_jitter_s^2 / T. From the phase noise L(df) of the 1/f^2 region,
  dco_jitter_s^2 = L(df) df^2 T / f0^2.
- Flicker FM, the sum of four first-order processes with corners at 10 kHz, 100 kHz, 1 MHz and
  10 MHz. Each has a variance of ln(10) h0 dco_flicker_hz, which gives a density within 0.6 dB of
  h0 dco_flicker_hz / f from 10 kHz to 5 MHz. The 1/f^3 part of L(df) therefore meets the 1/f^2
  part at dco_flicker_hz.

The DCO draws from a stream of its own, seeded from +seed, so the detector's draws are the same
with or without it. The DCO's stream advances at every clk_ref edge, whether the DCO runs or not.

**Dividers.** The divider is a delay. Its own phase is chi = phi - origin, and fdiv at the
detector rises div_delay_s after chi passes a multiple of 32 (divide) and falls at the odd
multiples of 16. The same fdiv feeds ctrl's counter. While div_rstn is low the TSPC stages hold
fdiv low, and the first div2 edge after release (the next even DCO cycle) sets them, so fdiv rises
on it. A divider that starts from div_en alone starts in an arbitrary state, which the case sets
(start_error_s, below).

**Detector.** At each clk_ref rising edge the model takes the error e = t(fdiv rising at the
detector) - t(clk_ref rising), the nearer of the last and the next fdiv edge. The decision is

    early = (e + n - bbpd_offset_s < 0),   n ~ N(0, bbpd_sigma_s^2 + refbuf_sigma_s^2)

and inside |e + n - bbpd_offset_s| < bbpd_window_s it is a fair coin. Both random streams are
seeded. early settles early_delay_s (0.3 ns) after the edge, as the StrongARM's output does, and
ctrl takes it on the falling edge. A divider that is stopped or starts on that edge gives early = 0,
as a low fdiv does.

## Parameters

The parameter file holds one `name value` a line in SI units, with `#` comments. A missing,
unknown, repeated or garbled entry stops both the model and model/run.py.

| Name | Meaning |
|---|---|
| ref_hz, divide | reference frequency, DCO cycles a fdiv cycle |
| dco_band B F | frequency of band B with every fine, half and prop line low; at least 4 bands, 0 and 63 among them |
| dco_fine_hz, dco_half_hz, dco_prop_hz | change for one line raised (positive for the flipped units), measured at dco_fine_ref_hz |
| dco_settle_s | time constant of the frequency after a code change |
| div_delay_s, ref_delay_s | DCO phase to fdiv at the detector, ref_in to clk_ref |
| bbpd_offset_s, bbpd_sigma_s, bbpd_window_s | detector switching point, rms timing noise, resolving window |
| refbuf_sigma_s | reference buffer rms timing noise at the detector, optional (0) |
| dco_jitter_s | DCO timing jitter accumulated over one reference period from white FM, optional (0) |
| dco_flicker_hz | offset at which the DCO's 1/f^3 phase noise meets its 1/f^2 part, optional (0 for none) |
| dco_push_hz_per_v | DCO frequency against the whole IP's supply, 5 ns after a step, optional (0), read but not used |

refbuf_sigma_s, dco_jitter_s and dco_flicker_hz must not be negative.

## Interface

doglock_model holds ctrl and the models. A testbench drives reset and the register port, and reads
the codes and status at the ports.

| Port | Dir | Meaning |
|---|---|---|
| rst_n | in | ctrl's asynchronous reset; it must fall once after time 0, because the fdiv counter sees only its edge |
| reg_we, reg_addr[3:0], reg_wdata[7:0] | in | register write, taken on the rising edge of clk_ref |
| reg_rdata[7:0] | out | register read, combinational |
| clk_ref | out | the reference at the detector and ctrl |
| early, fdiv | out | detector decision, divided clock |
| band[5:0], fine[63:0], half, prop | out | DCO codes |
| bias_en, dco_en, div_en, div_rstn | out | start-up and realignment |
| lock, lol, cal_fail, gear | out | status |

The case is chosen by plusargs, and a testbench may also write the variables below through the
hierarchy. A write takes effect at the next clk_ref edge.

| Plusarg or variable | Default | Meaning |
|---|---|---|
| +params=PATH | params.txt | parameter file |
| +seed=N (noise_seed) | 1 | seed of the detector noise, of the window's coin and of the DCO noise |
| +noiseless (noiseless) | off | no noise from any source and no random decisions |
| +free_run (free_run) | off | the DCO runs at 4.0 GHz whenever it is enabled and ignores the codes, so the loop is open |
| +early_delay_s=S (early_delay_s) | 0.3 ns | early after the clk_ref edge |
| +ref_phase=X | 0 | reference phase, in periods, against the divider when it starts |
| +start_error_s=S (start_error_s) | from ref_phase | error at the first decision after a divider start; overrides ref_phase |
| +dco_offset_hz=F (dco_offset_hz) | 0 | added to every band |

Every analog start in the model follows ctrl's edges, so the phase of the reference at reset
release matters only through the state in which the divider starts, and ref_phase sets that
state.

| Observable | Meaning |
|---|---|
| cycle, edge_s | clk_ref rising edges so far, time of the last |
| error_s, error_valid | noiseless detector error of the last edge |
| noise_s, decision | detector noise and decision of the last edge |
| frequency_hz | DCO frequency that the present codes settle to |
| deviation_s | DCO phase less its ideal, in time (t - phi / (32 ref_hz)), at the last edge |
| deviation_peak_s | the same at its extreme inside the cycle that just ended |
| updated | event, after the model has taken the codes of an edge |

## Runner

model/doglock_run.sv runs one case. It releases reset at 20.1 ns, applies the register writes of
`+writes=FILE` (the format of regwrites.hex, one a cycle on falling edges of clk_ref) and, with
`+mode=preset +preset_band=B +preset_halves=H`, the presets and a go in preset mode after them.
Without writes ctrl starts from its reset values in normal mode. The run ends after `+cycles=N`
reference cycles from release, or once lock has been high in the tracking gear for `+hold=M`
edges. It prints a progress line every 2048 cycles and writes `+log=PATH` with one line a
reference cycle after release:

| Column | Content |
|---|---|
| cycle, time_ps | edge count from release, edge time |
| early | detector decision at this edge |
| error_ps, noise_ps | noiseless detector error and detector noise (nan while the divider is stopped) |
| deviation_ps, deviation_peak_ps | DCO phase deviation in time at the edge and at its extreme in the cycle |
| frequency_hz | DCO frequency of the codes of this edge |
| integ, thermometer, half, prop | integrator (1/64 LSB) and fine code after this edge |
| gear, lock, lol, cal_fail, band, state | status after this edge |

The log starts with `# release_ps` and ends with `# end cycle N lock_cycle L cal_fail F`, and
model/run.py rejects a log without either.

## Figures

`build/venv/bin/python model/run.py PARAMS --out DIR` builds the model once and runs its cases, two vvp
processes at a time, each in its own folder under DIR.

- **dj_pp_ps.** The table is moved so that 4.0 GHz falls at 24 evenly spaced positions from fine
  code n to n + 1 in the band whose lock code is nearest mid-range. Each noiseless run starts in
  preset mode at the nearest half LSB, 20 ps late, with the loop bench's registers, and runs until
  lock has been held in the tracking gear for 1024 cycles. The output's edges sit on every second
  DCO cycle, so their deviation from the ideal grid is the DCO phase deviation in time. Its peak
  to peak over the last 768 cycles, taken at each edge and at the extreme inside each cycle, is
  the position's figure, and the worst position is reported. A run that does not hold lock stops
  the script.
- **lock_time_us.** Sixteen cold starts in normal mode with ctrl's reset values, reference phases
  k/16 and seeds k + 1, with the noise of the parameter file. The figure is the worst time from
  reset release to the first edge with lock high (lock is only asserted in the tracking gear). A
  run that has not locked after 25000 cycles counts as 200 µs and is counted in
  lock_unlocked_runs.
- **bw_acq_mhz, bw_trk_mhz.** Seeded noisy runs hold each gear in its steady state at 4
  positions of 4.0 GHz between the same two codes: the acquisition gear with a lock threshold that
  no window can reach and no timeout, the tracking gear for 2048 cycles after lock. sigma is the
  rms of e + n about the offset over the last 1024 cycles. It follows the limit cycle, which
  moves with the position, so the position with the highest bandwidth is reported. With the
  decision of edge n on the code at edge n + 2 the open loop is

      L(z) = sqrt(2/pi)/sigma * z^-2 (Kp + Ki / (1 - z^-1)) * T / (f0 (z - 1))

  with T = 1/ref_hz and f0 = 4.0 GHz. From ctrl's reset values, the acquisition gear has
  Kp = 4 fine LSB through the thermometer and Ki = 1/4 LSB a cycle, and the tracking gear has
  Kp = half the prop unit (it is on for early and off for late) and Ki = 1/64 LSB a cycle, each
  unit scaled to 4.0 GHz. The figure is the unity-gain frequency of L.
- **bw_acq_3db_mhz, bw_acq_peaking_db, bw_trk_3db_mhz, bw_trk_peaking_db.** The margins of the
  same linearised loop: the -3 dB frequency and the peaking of L / (1 + L) up to half the
  reference, with sigma from the noisy run of that gear with every noise source of the parameter
  file. They gate nothing. A tracking run that drops lock in its window stops the script.
- **step_response(params, folder, band, halves, start_error_s, cycles, writes).** A noiseless preset start
  with the loop bench's registers (lock window 32, threshold 4, tracking threshold 1, a 32-cycle
  check window) returns the detector error of each cycle from the first decision on, for the
  comparison with the whole transistor run.

The loop's latency and gain are checked against the limit-cycle case of the design review: a
proportional loop with 0.53 a cycle and two cycles of latency crosses unity at 10.67 MHz with 13.2°
of phase margin and peaks by 17.3 dB with its -3 dB point at 19.7 MHz (tests/test_model.py).

## Results at typical

These figures are from the model with the hand-written parameters of
tests/cases/model_params_typical.txt, not from block simulations. Its detector noise is the
0.3 ps budget, and its settle time and delays are estimates.

The run was `build/venv/bin/python model/run.py tests/cases/model_params_typical.txt --out DIR` on ctrl with
its output lines inverted for the flipped fine units, with the table given per line raised. It took
0.54 CPU minutes of vvp in all. The run before the sign change, with ctrl's lines following their
bits and the old table, gave dj_pp_ps 1.89, the same lock times, bw_acq_mhz 10.5 and bw_trk_mhz 5.8;
the new table matches the old one at 32 units on and departs from it by up to 0.11 MHz at the
ends of the fine range, through the f^3 scaling of the steps.

| Figure | Value | Limit of the specification |
|---|---|---|
| dj_pp_ps | 1.86 ps, the worst of 24 positions from fine code 25 to 26 in band 37 | at most 3 ps |
| lock_time_us | 37.0 µs, the worst of 16 phases (13 of them at 34.6 µs, none unlocked) | at most 100 µs |
| bw_acq_mhz | 10.3 MHz (sigma 3.49 ps), -3 dB at 19.1 MHz with 19.2 dB of peaking | at most 12.5 MHz |
| bw_trk_mhz | 5.3 MHz (sigma 0.46 ps), -3 dB at 12.7 MHz with 3.4 dB of peaking | at most 12.5 MHz |

Before the sign change the limit cycle was settled well inside the measured window. In every
position the peak to peak of the last 384 cycles was within 0.05 ps of the 384 before, apart from
two positions whose quasi-periodic cycles gave 1.22 against 1.62 ps and 1.57 against 1.73 ps. The
first 256 cycles after lock, which the window leaves out, reached at most 2.1 ps. This check was
not repeated on the new table.

With every noise source in, from tests/cases/model_params_noise.txt (the same table with
bbpd_sigma_s 0.7 ps, refbuf_sigma_s 0.3 ps, dco_jitter_s 0.15 ps and dco_flicker_hz 300 kHz, all
estimates), the run `build/venv/bin/python model/run.py tests/cases/model_params_noise.txt --out DIR`
gave the figures below in 0.65 CPU minutes of vvp, after the sign change. Every noisy run held
its gear, and every tracking run held lock.

| Figure | Value |
|---|---|
| dj_pp_ps | 1.86 ps (noiseless, as above) |
| lock_time_us | 37.1 µs, none unlocked |
| bw_acq_mhz | 9.21 MHz (sigma 3.89 ps), -3 dB at 18.2 MHz with 13.8 dB of peaking |
| bw_trk_mhz | 2.64 MHz (sigma 0.98 ps), -3 dB at 4.97 MHz with 3.0 dB of peaking |

The tracking gear's bandwidth falls to half, because sigma grows from 0.46 to 0.98 ps with the
larger detector noise and the DCO's own.

## Cold start

The search keeps a bit unless the count over 512 cycles falls short of 512, so it ends on the last
band that still runs at 4.0 GHz or faster at a fine code of 32 LSB. Every search ends 3550 cycles
after release, and the loop starts four cycles later from the realigned divider.

| Phases | Band after the search | Band steps | Gear shift | Lock |
|---|---|---|---|---|
| 13 of 16 | 37 (lock code 25.4 LSB) | none | cycle 4197 | cycle 4326 (34.6 µs) |
| k = 10, 11, 12 | 36 (lock code 56.9 LSB) | to 37 at cycle 3860 | cycle 4501 | cycle 4630 (37.0 µs) |

At a fine code of 32 LSB band 37 runs about 1.7 MHz slow, a fifth of a count over 512 cycles, so
its count reads 511 or 512 with the phase. Where it read 511 the search kept band 36. The
acquisition transient from 32 LSB toward 56.9 LSB overshoots into the top clamp, and the band
steps to 37 after 128 cycles there. Both bands hold 4.0 GHz, so the step costs 300 cycles only.

## Saturation under cycle slips

A band whose lock code lies beyond the fine range keeps the DCO off frequency at the clamp, so
the loop slips a reference period every few hundred cycles. Each slip reverses the decisions and
pulls the integrator off the clamp for about 340 cycles. We ran a preset start in band 35 (lock
code 83 LSB, 5.3 MHz fast at the top clamp) with eight start errors from -4 to 3 ns:

    vvp -n doglock_model.vvp +params=tests/cases/model_params_typical.txt +mode=preset \
        +preset_band=35 +preset_halves=64 +start_error_s=E +hold=1 +cycles=12500

| ctrl | First band step | Lock |
|---|---|---|
| clamp count cleared on leaving the clamp | cycle 265 at 0 ns, cycle 4101 (the acquisition timeout) at the other seven | cycle 2015 at 0 ns, cycles 5690 to 5903 at the other seven |
| clamp count held across slips | cycles 265 to 2500, all from the clamp | cycles 2015 to 4299 |

Between slips the integrator stays 56 to 62 cycles at the clamp, so the count that cleared on
leaving the clamp never reached 128. The count that holds reaches it within four stays. The
start error sets how long the loop slips before its first stay and how long that stay is, which
is why the first step spreads from 265 to 2500 cycles. Every start then steps a second time, from
band 36 to 37, for the same overshoot as the cold starts that end the search on band 36.

These runs used the table before the fine-code sign change. With the present table the logic
bench's case (tb/logic.sh) steps first after 261 to 2477 cycles and locks after 2003 to 4228,
counted from its own preset writes.
