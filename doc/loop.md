# Closed-loop bench

The loop bench (bench/loop.py) runs the whole doglock loop in ngspice: every analog block as
transistors from analog/core.sp, the coil beside the DCO, and the ctrl RTL in Icarus through
d_cosim. It is a command bench of signoff/doglock.toml with every block in its cell list, so it
takes the corner's models from $SIGNOFF_HEADER and the blocks from $SIGNOFF_NETLIST in its own run
folder. Its rows (lock_tt, power, model_agreement) hold at the typical corner only, so sign-off
runs it there and nowhere else. `make loop` runs the same bench through `signoff sim`.

## Sequence

1. The blocks are measured first with the decks of the model bench (see the model bench note),
   in the loop bench's own run folder, and the model's parameters are written to `params.txt`
   there. The DCO decks run the same core with the same loads, code drivers, 5 ps maximum step
   and trtol as the closed-loop run, so their band table and fine step also give the lock point.
   Of the bands those decks measure, the one whose code for 4.0 GHz sits nearest mid-range is
   taken, and the preset is that code rounded to half an LSB. The reference buffer's threshold
   for the coupling node's preset is read at the operating point of the detector's first deck.
   With stand-ins the bench measures its own lock point instead: three bands over the range,
   then two fine codes in each of the three bands around 4.0 GHz, all with the closed loop's
   numerics.
2. The logic's registers are written from `regwrites.hex` right after reset, on a 2 ps clock of
   the wrapper's own: a 32-cycle lock window with a threshold of 4 sign changes, a tracking
   threshold of 1, a 32-cycle count window for the lock check, the band and fine presets, and a go
   in preset mode. ctrl then starts in the acquisition gear with every enable high and no divider
   realignment.
3. The operating point is taken with the enables and every code line held at the preset, so the
   bias, the DCO and the dividers start running at the preset codes.
4. A 50 ns run of the whole deck is timed, and its CPU time per simulated µs is printed. fdiv must
   run within 1% of the reference period from the first reference edge on, or the bench fails.
   The first reference edge then gives the divider's phase at the first decision.
5. The reference is moved so that the first decision sees the feedback edge 50 ps late, and the
   closed-loop run starts. It stops once lock has been high in the tracking gear for 34 reference
   edges (the `done` output of bench/ctrl_cosim.sv), or after 260 reference cycles. A progress
   line is printed every CPU minute with the simulated time, the gear, lock, band and fine code.
6. On transistors, the model runs from the same preset with the same registers and the start
   error that the closed-loop run measured at its first decision, and the two responses are
   compared (below).

## Comparison with the model

The closed-loop run already is the loop's response to a phase step from a known state: the codes,
the divider and the bias start at their preset, and the first decision sees the feedback edge
about 50 ps late. We compare that response with the model's and run no second step after lock.
A step of the same size after lock would take at least as many cycles again to settle, some 40
CPU minutes more at the closed loop's rate, and a step small enough to stay in the tracking gear
would be lost in the limit cycle. The step from the preset goes through slewing, the gear shift
and lock, which is where the model's gains, latency and lock detector all show.

The model (model/run.py, step_response) runs without noise from the same band and fine preset,
with the loop bench's register writes and a start error equal to the transistor run's first
error. Its parameters come from this run's own block decks. Both give the error at the detector,
fdiv minus clk_ref, at every reference edge from the first decision on.

step_err_pct is the rms difference of the two error sequences over the response, as a
percentage of the start error. The response runs from the first decision up to and including the
reference edge at which lock is first asserted in the transistor run, or over the whole run if
lock never is. A model that slews at the wrong rate, shifts gear late or overshoots differently
builds up a difference of tens of ps over the slewing cycles, while the two limit cycles in lock
differ by a few ps only. The gear shift and lock cycles of both are printed beside it.

## Figures

| Figure | Meaning |
|---|---|
| locked | 1 when lock is high in the tracking gear over the last 32 cycles and the phase error at the detector stays within ±10 ps over them |
| start_error_ps | feedback edge minus reference edge at the first decision |
| last_error_max_ps | largest phase error magnitude over the last 32 cycles |
| settle_ns | time from which lock stayed high to the end of the run |
| power_mw | mean supply power of the analog blocks over the last 32 cycles, with 100 fF on the output (below) |
| step_err_pct | rms difference of the transistor and model step responses over step_cycles, as a percentage of the start error |
| step_loop_shift_cycle, step_loop_lock_cycle | reference edge, counted from the first decision, of the gear shift and of lock on transistors |
| step_model_shift_cycle, step_model_lock_cycle | the same in the model |
| cpu_min, cpu_min_per_us | CPU time of the closed-loop run, in all and per simulated µs |
| cpu_min_per_us_50ns | the same for the timed 50 ns run |
| cpu_min_DECK, cpu_min_decks | CPU time of each ngspice deck of the bench, and their sum |
| cpu_min_total | CPU time of the whole bench: every deck, Icarus, the model and the script itself |
| preset_error_mhz | DCO frequency at the preset less 4.0 GHz, from the fdiv periods before the first correction |
| lock_band, lock_fine_halves, fine_lsb_mhz | the measured lock point and the fine step near it |

The phase error is measured at the bbpd inputs, as the time of the fdiv rising edge at vdd/2 minus
that of clk_ref, so a positive error means the DCO is slow.

Every analog block of the core (refbuf, bbpd, bias, dco, div2, both c2c, tspc16 and obuf) sits on
the one vdd source of the deck, so power_mw is the supply of the whole analog IP in lock, and obuf
charges the 100 fF load on clk_out from it. The reference source, the code line drivers and the
logic are not on it.

## Deck rules

- The code lines are driven by dac_bridge with 30 ps edges through 1.4 kΩ, the output resistance of
  sg13g2_buf_2 taken from its 10 to 90% edges into 50 fF. The band lines take the 160 Ω of
  sg13g2_buf_16.
- early, fdiv and clk_ref reach the logic through adc_bridge at vdd/2, each loaded by the
  capacitance of the flop or clock root that it drives.
- Every XSPICE delay is set explicitly. d_cosim's own output delay defaults to 1 ns and is set to
  1 ps.
- XSPICE devices force trtol to 1 unless xtrtol is set. Every deck of the bench runs at trtol 3,
  the closed loop through xtrtol in its .spiceinit and the fixed-code decks through .option.
- Only the signals that the script reads are saved.
- ctrl_cosim gives its 80 outputs as three ports of at most 32 bits, because the Icarus shim of
  d_cosim holds one 32-bit value a port.

## CPU time

The bench prints the CPU time of each deck and of the whole bench (cpu_min_total, every deck with
Icarus inside it, the model and the script), and signoff/doglock.toml holds a goal of 45 CPU
minutes on the total. The closed-loop run takes most of it, and its length is set by the lock
sequence from the preset: the acquisition transient, a passing 32-cycle window for the gear shift,
another in the tracking gear for lock, and 34 edges of held lock.

- The start error is 50 ps. With 100 ps the slewing and its overshoot filled the first two lock
  windows, and the gear shifted at cycle 98 and lock came at 131 (commit f85c53c). With 50 ps the
  shift comes one window earlier.
- A 16-cycle lock window was tried as well and dropped, because lock was then declared while
  the tracking gear was still pulling the phase in (doc/failures.md).
- The lock point comes from the model's DCO decks, which the comparison needs anyway, so the two
  fixed-code decks of the earlier lock point (54 ns of the whole core) are no longer run.
- Of the model only the one step run is made (a few CPU seconds), not the figures of the model
  bench, which that bench judges.
- The detector decks stay, because the model's detector offset and delays come from them, and the
  model's phase in lock follows the offset.

| Run | Start error | Shift, lock (cycle) | Closed loop | cpu_min_total | step_err_pct |
|---|---|---|---|---|---|
| commit f85c53c, sweep-long at typical | 93 ps | 98, 131 | 1.33 µs, 65.4 CPU min (49 a µs) | 73.5 | 5.63 |
| commit 7942915, `signoff sim` at typical | 43 ps | 66, 99 | 1.07 µs, 32.0 CPU min (29.8 a µs) | 34.9 | 8.47 |

The CPU rate a simulated µs depends on the machine's load: the same deck has run at 26 to 59
CPU minutes a µs on this machine. The second run shared the machine with up to seven other
ngspice runs for its first third and ran alone after that.

## Every corner

The rows of the loop bench hold at typical only, so sign-off runs it nowhere else. `make
sweep-long` runs the same script at the typical, slow and fast corners, one after another, as
bench loop_long of bench/outside.toml, each in a folder of its own under build/sim/sweep-long.
bench/sweep_long.py then reads each run's figures and errors, holds every figure that a row
judges at typical against that row's bound, and writes the runs with their figures and failures
to doc/sweep_long.md. It exits non-zero if any run failed or did not run.

At every corner the specification's two runs stand in for the whole run: the settling run with
stand-ins fitted to the corner (doc/settle.md, row lock_settle) and ten reference cycles on
transistors started in lock (doc/cycles.md, rows lock_cycles_count and lock_cycles_sign).

## Stand-ins

bench/behav.sp holds behavioural stand-ins for dco, div2, c2c and tspc16 with the cells' own
ports. They share one oscillator phase, so any mix of stand-ins and transistor cells stays
consistent. `make standin` runs the loop bench with all four stand-ins and the refbuf, bbpd, bias
and obuf transistors, through the configuration bench/outside.toml, which sign-off does not read.
The div2 and tspc16 stand-ins follow the stand-in oscillator's phase, so they need it.
