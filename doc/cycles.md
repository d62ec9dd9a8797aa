# Ten-cycle bench

The ten-cycle bench (bench/cycles.py, bench cycles of signoff/doglock.toml) is the transistor half
of the specification's two runs that stand in for the whole run at every corner. It holds the rows
lock_cycles_count and lock_cycles_sign at typical, slow and fast. Its closed-loop deck is the loop
bench's own: every analog block of analog/core.sp as transistors, the coil beside the DCO, and ctrl
in Icarus through d_cosim, with the same drivers, trtol and maximum step. The run starts in lock
and lasts ten reference cycles.

## Sequence

1. The detector's switching point is measured between its own drivers, in the deck of the offset
   bench (bench/bbpd_offset.py). fdiv runs 1 ps a reference cycle slower than the reference, from
   5 ps early, for ten decisions. Only the first fdiv period after the converter starts is
   irregular (-0.3 ps at typical, +5.4 ps at fast, +267 ps at slow), so the sweep starts against
   the second fdiv edge, or one fdiv period later when no unused clk_ref edge fits before it.
2. The lock point is measured as in the loop bench, with a 4 ns dwell a code and the fine codes
   in the guessed band only. The neighbouring bands are measured too when the preset falls within
   20 half LSB of either end of the fine range.
3. Every divider node is preset. div2 takes the state that the tank kick implies, tspc16 counts
   down from 8 so that fdiv first rises about 5 ns in, after the tank and the converters have
   settled, and each c2c coupling node starts at its level for a 50% input (read from an operating
   point with the same divider state).
4. A start run at fixed codes gives the DCO frequency at the preset and the divider's phase at the
   first clk_ref edge. A preset more than 0.75 LSB off is retrimmed, and one more than 3 LSB off
   fails the bench.
5. The reference is moved by a fraction of a period, so that the first decision sees the fdiv edge
   1.5 ps late of the switching point, and ctrl's preset start runs the loop over eleven reference
   edges. The codes stay at the preset for the first two. The bench fails if the first decision
   sees more than 8 ps, the width of the acquisition gear's limit cycle.

The reference buffer's coupling node is preset to its mean over a low half period, so a source
that first rises 2 ns in starts the buffer in its steady state. The node drifts while the source
waits (about 13 mV a ns at fast, which moves clk_ref by about 3 ps a ns), so a run whose source
waits longer or shorter moves the preset by the drift measured in its probe run. Without this the
first decision landed up to 5 ps off its target, and the offset sweep's clk_ref period started up
to 1.6 ps short.

## Gear

The run stays in the acquisition gear. The preset start enters that gear, and the first gear shift
needs a passing lock window of at least 32 cycles, which would take the run far past its CPU
budget. Both rows test one path that the two gears share: detector, capture, filter, code lines and
DCO. The acquisition gear's steps (4 LSB on the thermometer and 1/4 LSB on the integrator) show on
the code lines at every sign change, and its limit cycle of about ±7 ps keeps most errors clear of
the switching point. The tracking gear's limit cycle of about ±0.6 ps is narrower than the bracket
around the switching point (about 1 ps), so few of its corrections could be judged. The
tracking gear's own units (prop and the 1/64 LSB step) run on transistors only in the loop bench at
typical.

## Checks

- Count. The tank's rising zero crossings are counted between successive fdiv rising edges. The
  dividers put each fdiv edge at a fixed lag after a tank edge, and that lag can sit within a few
  ps of a whole tank period, so every window boundary is moved back by the mean lag and half a
  tank period. Every whole divider period of the run is counted.
- Sign. The code is read from the lines at the DCO 0.5 ns after each reference edge, as the
  thermometer count plus half a unit each for half and prop. The correction of the decision at
  edge n is the code step at edge n+2, after the two cycles of latency (ctrl, Decision path). An fdiv
  edge later than the switching point must lower the code. A correction is judged when it is not
  zero and its error lies more than half the bracket away from the switching point. The check
  needs no wrong sign and a judged correction of each sign.

| Figure | Meaning |
|---|---|
| count_ok | 1 when every divider period of the run holds exactly 32 tank cycles |
| sign_ok | 1 when no judged correction has the wrong sign and both signs were judged |
| offset_ps, offset_resolution_ps | the detector's switching point and the bracket around it |
| offset_swept_from_ps, offset_swept_to_ps | the errors at the first and last decision of the offset sweep |
| lock_band, lock_fine_halves, fine_lsb_mhz | the lock point measured by the bench |
| start_run_preset_error_mhz | DCO frequency at the preset less 4.0 GHz, in the start run |
| preset_error_mhz | the same in the closed run, before its first correction |
| start_error_ps | fdiv edge less clk_ref edge at the first decision |
| periods, corrections | divider periods and corrections checked |
| corrections_judged, corrections_held, corrections_near_offset, corrections_wrong | how the corrections were classed |
| cpu_min | CPU time of the bench, with a figure for each of its runs |

The bench also prints the error at every reference edge, the decisions, the code after every edge,
every correction and every period's count, and writes the tank and fdiv edges to
cycles_edges.txt in its run folder.
