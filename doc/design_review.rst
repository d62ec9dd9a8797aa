Design review
=============

The plan was reviewed before design work by working concrete cases through it by hand and by
reference-edge recursions; no circuit was simulated for the review. A second set of cases was
worked through the plan and the specification later. Each finding keeps its failing case, its
severity, what was done and the test or run that covers it. Where the test belongs to work that
is not built yet, the row says so, and the part is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - With two cycles of latency and a whole-LSB fine code, the limit cycle between two fine codes
       reaches 4.5 ps peak to peak, over the 3 ps of dj_limit_cycle.
     - blocks dj_limit_cycle
     - The integrator drives a half-size unit (``half``) with its first fractional bit, and the
       tracking gear's proportional path switches its own half-size unit (``prop``, ±¼ LSB). Both
       units are in the dco netlist and in the logic.
     - Row dj_limit_cycle, model bench (not built yet). tb/ctrl_tb.sv checks that half and prop
       follow the integrator and the decision.
   * - 2
     - A start anywhere in ±4 ns saturates the fine code in the acquisition gear and steps the
       band away from the right one; 28% of starts at typical and 77% at slow did not lock.
     - blocks lock_time, logic_bench
     - The integrator has an anti-windup clamp, a band is stepped only after 128 cycles at the
       clamp toward it, and acquisition starts with tspc16 realigned through its ``rstn``.
     - tb/ctrl_tb.sv (cold start case); row lock_time over 16 release phases, model bench (not built
       yet).
   * - 3
     - The whole transistor run cannot show held lock in 1 µs, and an unpreset divider adds up to
       ±4 ns of starting error.
     - blocks the lock rows as planned
     - The loop deck writes 32-cycle lock windows, presets the integrator to the lock point
       measured at the run's own step and trtol, takes the operating point with the IP enabled,
       the code lines at the preset and the reference buffer settled, and places the reference so
       that the first decision sees the feedback edge 100 ps late. It stops once lock has held for
       34 edges in the tracking gear. The fine units moved to the plain MOS card, which brought
       the run from 192 to about 44 CPU minutes a simulated µs, so it runs in CI.
     - Bench loop at typical (row lock_tt); rows lock_settle, lock_cycles_count and
       lock_cycles_sign (not built yet).
   * - 4
     - early moves 50 to 300 ps after a clk_ref edge while the logic's flops see that edge up to
       0.45 ns later, so the latency can become one cycle or the integrator can go metastable.
     - risks both bandwidth rows on silicon
     - early is captured on the falling edge of clk_ref, registered on the next rising edge, and
       the code on the one after.
     - tb/ctrl_tb.sv checks the two-cycle latency; the flow's input delay of 0.05 to 1.0 ns (not
       built yet).
   * - 5
     - After the gear shift the tracking gear's small steps give runs of equal decisions of up to
       105 cycles, so a short run limit drops lock right after the shift.
     - risks the lock rows and lock_time
     - At the shift the integrator takes its mean over the last 16 cycles. Loss of lock is armed
       only once lock is declared again in the tracking gear, with a run limit of at least 256.
     - tb/ctrl_tb.sv, preset cases (the shift happens in each); bench loop on transistors at
       typical (row lock_tt); loss-of-lock case of the logic bench around the loop model (not
       built yet).
   * - 6
     - The trapezoidal rule runs the tank 0.13% slow at 50 steps a cycle, 21 fine LSB, so a preset
       measured at another step misses the lock point and the model's step response by 43 to 55%.
     - risks model_agreement, lock_tt
     - The loop bench measures its lock point at its own maximum step (5 ps) and trtol (3, which
       XSPICE would otherwise force to 1 in the closed loop only), and prints the DCO's frequency
       error at the preset from the closed-loop deck itself. The dco bench runs at 2.5 ps and
       repeats one code at half that step, printing the difference.
     - Bench loop (its lock-point runs and preset_error_mhz); bench dco.
   * - 7
     - The band step follows cap_cmim (+10% at wcs) and the fine step follows Cox (-4% at ss), so
       the overlap of adjacent bands is least at the slow corner.
     - risks dco_band_overlap and range
     - The dco is sized at the slow corner first, with no fixed cap_cmim in the tank, and the band
       step was lowered to about 6.5 MHz at typical. The least overlap is 39.1%, at slow.
     - Bench dco at every corner (rows dco_f_low, dco_f_high, dco_band_overlap).
   * - 8
     - The constant-gm bias holds the regeneration gain, so ISS·RD leaves 300 to 400 mV over the
       corners.
     - costs margin on div2_fmax and duty
     - The interface is stated as 270 to 480 mV at 0.90 to 1.12 V. c2c and obuf are held at both
       extreme corners in the duty bench.
     - Bench div2 at every corner; bench duty at every corner and under mismatch.
   * - 9
     - With two cycles of latency the acquisition gear's closed loop peaks by about 17 dB, so its
       -3 dB frequency lies well above the open loop's crossover.
     - risks both bandwidth rows
     - The rows define the bandwidth as the open loop's unity-gain frequency with its latency. The
       datasheet reports each gear's -3 dB frequency and peaking beside it.
     - Rows bw_acquisition and bw_tracking, model bench (not built yet).
   * - 10
     - A reference outside every band (140 MHz, 4.48 GHz) leaves the search at the top band, where
       the divider slips every 21 cycles. The integrator never sits at its clamp and early changes
       sign often enough to read as lock.
     - blocks cal_fail, false lock
     - Lock also needs the fdiv count over the count window to lie within one of its length. An
       acquisition that has not locked by a timeout steps the band toward the count error, or
       asserts cal_fail at band 0 or 63.
     - tb/ctrl_tb.sv, cases "reference above every band" and "below every band", with the DCO
       330 MHz beyond the end band: cal_fail at band 0 and 63, lock low, codes held.
   * - 11
     - In lock, a frequency step over about 8 MHz at the DCO gives runs of equal decisions of only
       about 50 cycles, so the run-length detector never reports loss of lock.
     - blocks loss-of-lock detection
     - While locked, the fdiv count over the count window is checked as well. A count off by two or
       more declares loss of lock and restarts the band search.
     - tb/ctrl_tb.sv, case "loss of lock after a large frequency step" (40 MHz at the DCO): lol
       after 1795 cycles from the count check, relock after a new search.
   * - 12
     - A band step in the tracking gear moves the integrator by the register's 34 LSB, while the
       real step is about 39 LSB at slow and 29 at fast. The 5 LSB error takes the tracking gear
       320 cycles to remove and trips the 256-cycle run limit.
     - risks lock at the extreme corners
     - After a band step in tracking, the run counter is cleared and the acquisition gains act for
       64 cycles before the gear shift is repeated with its averaging. Lock stays asserted.
     - tb/ctrl_tb.sv, case "band step in the tracking gear" (slow drift, band step register 5 LSB
       short). It is a listed miss: a 2048-cycle fdiv count reads 2046 during the drift, so loss
       of lock is declared and the search restarts before the band step. The cause is not found
       yet, and the case stays on the pending list.
