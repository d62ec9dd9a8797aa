# Closed-loop bench

The loop bench (bench/loop.py) runs the whole doglock loop in ngspice: every analog block as
transistors from analog/core.sp, the coil beside the DCO, and the ctrl RTL in Icarus through
d_cosim. It is a command bench of signoff/doglock.toml with every block in its cell list, so it
takes the corner's models from $SIGNOFF_HEADER and the blocks from $SIGNOFF_NETLIST in its own run
folder. Its rows (lock_tt, power, model_agreement) hold at the typical corner only, so sign-off
runs it there and nowhere else. `make loop` runs the same bench through `signoff sim`.

## Sequence

1. The lock point is measured first, with the same core, the same loads, the same 5 ps maximum
   step and the same trtol as the closed-loop run. Fixed codes drive the code lines through the
   driver resistance. Three bands spread over the range give the band for 4.0 GHz, and two fine
   codes in each of the three bands around it give the fine preset in half LSB. The band whose
   preset sits furthest from both ends of the fine range is taken.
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
5. The reference is moved so that the first decision sees the feedback edge 100 ps late, and the
   closed-loop run starts. It stops once lock has been high in the tracking gear for 34 reference
   edges (the `done` output of bench/ctrl_cosim.sv), or after 260 reference cycles. A progress
   line is printed every CPU minute with the simulated time, the gear, lock, band and fine code.

## Figures

| Figure | Meaning |
|---|---|
| locked | 1 when lock is high in the tracking gear over the last 32 cycles and the phase error at the detector stays within ±10 ps over them |
| start_error_ps | feedback edge minus reference edge at the first decision |
| last_error_max_ps | largest phase error magnitude over the last 32 cycles |
| settle_ns | time from which lock stayed high to the end of the run |
| power_mw | mean supply power of the analog blocks over the last 32 cycles, with 100 fF on the output |
| cpu_min, cpu_min_per_us | CPU time of the closed-loop run, in all and per simulated µs |
| cpu_min_per_us_50ns | the same for the timed 50 ns run |
| preset_error_mhz | DCO frequency at the preset less 4.0 GHz, from the fdiv periods before the first correction |
| lock_band, lock_fine_halves, fine_lsb_mhz | the measured lock point and the fine step near it |

The phase error is measured at the bbpd inputs, as the time of the fdiv rising edge at vdd/2 minus
that of clk_ref, so a positive error means the DCO is slow.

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

## Stand-ins

bench/behav.sp holds behavioural stand-ins for dco, div2, c2c and tspc16 with the cells' own
ports. They share one oscillator phase, so any mix of stand-ins and transistor cells stays
consistent. `make standin` runs the loop bench with all four stand-ins and the refbuf, bbpd, bias
and obuf transistors, through the configuration bench/outside.toml, which sign-off does not read.
The div2 and tspc16 stand-ins follow the stand-in oscillator's phase, so they need it.
