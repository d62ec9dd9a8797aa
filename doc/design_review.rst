Design review
=============

The plan was reviewed before design work by working concrete cases through it by arithmetic and
by reference-edge recursions; no circuit was simulated for the review. A second set of cases was
worked through the plan and the specification later. Each finding keeps its failing case, its
severity, what was done and the test or run that covers it. Where the test belongs to work that
is not built yet, the row says so, and the part is on the pending list. Rows 13 to 24 are findings
about the first landed design, from reading its files and runs, and row 25 came from the loop model.
Rows 26 to 29 are the findings of the review of the change to the DCO and the lock policy; the
DCO's part is built, and the lock policy's fall-back is not. Rows 30 to 35 came with the drawn
divider's return to the loop, from its runs and from using the project on a fresh clone, and rows
36 to 39 from the runs of the DCO before its new operating point, and row 40 from CI's first run
with it. Rows 41 to 45 are the findings of the review of the change for every corner, the loop's
margins, the noise and the spur, most of whose fixes are not built yet. Rows 46 to 49 came from
using the project on a fresh clone and from reading the noise budget and the spur bench, and rows
50 to 52 from the runs of the DCO's bands and current at every corner and crossing.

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
     - Row dj_limit_cycle, bench model at every corner over 24 positions between two fine codes:
       1.93, 1.79 and 2.13 ps at typical, slow and fast (model with parameters from the schematic).
       tb/ctrl_tb.sv checks that half and prop follow the integrator and the decision.
   * - 2
     - A start anywhere in ±4 ns saturates the fine code in the acquisition gear and steps the
       band away from the right one; 28% of starts at typical and 77% at slow did not lock.
     - blocks lock_time, logic_bench
     - The integrator has an anti-windup clamp, a band is stepped only after 128 cycles at the
       clamp toward it, and acquisition starts with tspc16 realigned through its ``rstn``. The
       clamp cycles are counted across the excursions of cycle slips (row 25).
     - tb/ctrl_tb.sv, cases "cold start" and "band step under cycle slips"; tb/logic_tb.sv (bench
       logic), cases "fine-code saturation" and "fine-code saturation under cycle slips"; row
       lock_time, bench model over 16 release phases: 36.6, 35.6 and 35.6 µs at typical, slow and
       fast.
   * - 3
     - The whole transistor run cannot show held lock in 1 µs, and an unpreset divider adds up to
       ±4 ns of starting error.
     - blocks the lock rows as planned
     - The loop deck writes 32-cycle lock windows, presets the integrator to the lock point
       measured at the run's own step and trtol, takes the operating point with the IP enabled,
       the code lines at the preset and the reference buffer settled, and places the reference so
       that the first decision sees the feedback edge 50 ps late. It stops once lock has held for
       34 edges in the tracking gear. The fine units moved to the plain MOS card, which brought
       the run from 192 to about 44 CPU minutes a simulated µs, so it runs in CI.
     - Bench loop at typical (row lock_tt); bench settle at every corner (row lock_settle, locked
       at typical, slow and fast); bench cycles at every corner (rows lock_cycles_count and
       lock_cycles_sign, ten reference cycles on transistors started in lock).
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
     - tb/ctrl_tb.sv, preset cases and the re-arm cases; bench loop on transistors at typical
       (row lock_tt); tb/logic_tb.sv (bench logic), case "loss of lock and relock".
   * - 6
     - The trapezoidal rule runs the tank 0.13% slow at 50 steps a cycle, 21 fine LSB, so a preset
       measured at another step misses the lock point and the model's step response by 43 to 55%.
     - risks model_agreement, lock_tt
     - The loop bench measures its lock point at its own maximum step (5 ps) and trtol (3, which
       XSPICE would otherwise force to 1 in the closed loop only), and prints the DCO's frequency
       error at the preset from the closed-loop deck itself. The dco bench runs at 2.5 ps and
       repeats one code at half that step, printing the difference.
     - Bench loop (its lock-point runs and preset_error_mhz); bench model (the DCO measured inside
       the whole core at 5 ps and trtol 3); bench dco.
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
     - Rows bw_acquisition and bw_tracking, bench model, which prints each gear's -3 dB frequency
       and peaking beside them; tests/test_model.py reproduces the review's 10.67 MHz, 13.2°,
       17.3 dB and 19.7 MHz.
   * - 10
     - A reference outside every band (140 MHz, 4.48 GHz) leaves the search at the top band, where
       the divider slips every 21 cycles. The integrator never sits at its clamp and early changes
       sign often enough to read as lock.
     - blocks cal_fail, false lock
     - Lock also needs the fdiv count over the count window to lie within one of its length. An
       acquisition that has not locked by a timeout steps the band toward the count error, or
       asserts cal_fail at band 0 or 63.
     - tb/ctrl_tb.sv, cases "reference above every band" and "below every band", with the DCO
       330 MHz beyond the end band: cal_fail at band 0 and 63, lock low, codes held; the same
       cases in tb/logic_tb.sv around the loop model (bench logic).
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
       short): the band steps from 31 to 32 and lock is never lost. It was a listed miss until the
       testbench's own lost reference edges were found (row 18).
   * - 13
     - The div2 and duty benches fed vbn from an ideal 40 µA source and the dco bench fed its tail
       from resistors. The constant-gm current moves about 1.33 times at slow and 0.82 times at
       fast and the stand-ins the other way, so no bench saw the chip's corner swings.
     - block figures at the corners not the chip's
     - Every bench that needs the bias instantiates analog/bias.sp with bias_en through
       sg13g2_buf_1 and its real loads (both div2 tails, both c2c tails, the DCO's idco path). The
       div2 rows stay met with no change to div2: ISS 1213, 1191 and 1242 µA, swing 344, 380 and
       321 mV at typical, slow and fast. The DCO at slow draws 0.5 mA more than on the resistors
       and runs 38 to 50 MHz lower.
     - Benches div2, duty and dco at every corner; the block decks of bench/outside.toml.
   * - 14
     - The DCO's 1:48 tail mirror gate was unfiltered, so the bias core's and the reference
       diode's noise reached the tail 48 times over: 1.13 nA/√Hz at 1 MHz, about -87 dBc/Hz
       through the tail sensitivity, and an estimated 1.43 ps of the 1.5 ps of rj (typical).
     - risks rj
     - An RC low-pass on the mirror gate (25 kΩ rppd, 44 pF NMOS capacitor, corner about 145 kHz),
       with a timed bypass that shorts the resistor for 1.2 to 1.7 µs after en so that start-up
       stays short (tail within 1% after 0.35 to 0.62 µs). The estimate falls to 180 pA/√Hz,
       -103.4 dBc/Hz at 1 MHz and 0.71 ps (0.57 to 0.83 ps over the corners). The dco bench
       measures the tail sensitivity at every corner from a 0.7% idco step through the bias path
       (-53.5, -58.8, -57.2 MHz/mA at typical, slow, fast).
     - Bench dco at every corner (kitail_mhz_per_ma and the tail-noise figures; doc/dco.md); row rj
       through the noise budget (not built yet).
   * - 15
     - Duty under mismatch had about three sigma of margin (σ 0.96%, worst of 30 samples 52.53%),
       and at slow 2 of 30 samples read above 53% (53.88%).
     - risks duty_mismatch, on the extracted divider too
     - Sampling one group of devices at a time showed the converter's inverters and obuf as the
       spread, not the input pair. The converter's first-stage and restoring NMOS are 2 µm by
       0.26 µm. σ is 0.69% at typical (48.13 to 51.23%) and 0.96% at slow (47.98 to 52.13%). A
       row of the project's own, duty_mismatch_slow, draws the 30 samples at slow as well.
     - Bench duty (rows duty_mismatch and duty_mismatch_slow, 30 samples each).
   * - 16
     - tspc16 was never driven by its converter into its real load: the div2 and duty benches
       loaded the Q-side converter with 1.86 µm of stand-in gate against tspc16's 6.5 µm, and
       tb/tspc16.sp drove it from an inv_4 with 25 ps edges.
     - a divider that counts only behind an ideal edge
     - The div2 and duty benches load the Q-side converter with tspc16 itself. The tspc16 deck
       clocks it through div2 and c2c, with the bias, detector, reference buffer and counter flop
       as its loads. Every period holds 16 converter edges and 32 input cycles at 4.0 and 4.4 GHz
       at every corner. The converter's edges into tspc16 (60/46 ps typical, 70/65 ps slow, rise
       and fall) miss the interface's 40 ps, which is listed.
     - Bench tspc16 of bench/outside.toml at typical, slow and fast (rows block_tspc16_count and
       the edge rows); benches div2 and duty.
   * - 17
     - The detector's offset is as large as the tracking limit cycle (-0.63 ps slow, +0.57 ps fast,
       -4.5 ps at ss and -40 °C on the detector before its trim), so a sign check against raw
       crossings fails where the error lies between zero and the offset.
     - false failures or passes of lock_cycles_sign
     - The cycles bench measures the detector's switching point in place at its own corner (a
       10-decision sweep at 1 ps a cycle) and judges each correction against the error less that
       point, skipping corrections within half the bracket of it. The cold crossing is listed.
     - Bench cycles at typical, slow and fast (switching point -2.24, +0.77, +0.04 ps; 4, 4 and 5
       corrections judged, none wrong); bbpd_offset_corners on signoff/pending.
   * - 18
     - tb/ctrl_tb.sv's model waited with blocking delays inside its clk_ref process and lost
       reference edges (49.196 µs and 58.596 µs in the drift case), so a 2048-cycle count read 2046,
       and the case "band step in the tracking gear" was listed as a miss whose wrapper hid every
       check of it.
     - hid a ctrl fault, or showed one that was not there
     - The fdiv edges are scheduled as delayed non-blocking assignments, and the bench checks that
       the number of reference edges equals the model's cycles. The miss and its wrapper are gone.
     - tb/ctrl_tb.sv, drift case (band 31 to 32, lock never lost) and its edge-count check; with the
       old blocking loop put back the check reports 8125 edges against 8120 cycles.
   * - 19
     - tb/ctrl_tb.sv passed with the tracking integral gain ×2 or ×4, half held at 0 or taken from
       the wrong bit, no averaging at the gear shift, the band-step jump halved, the run limit
       halved, the clamp condition ignored, or a count tolerance of ±2.
     - a factor of 2 in the loop would pass the logic's bench
     - Open-loop cases drive early and fdiv and predict the integrator, thermometer, half and prop
       at every edge, the exact loss-of-lock run, the count tolerance, the band-step jump and the
       clamp window. Each slip is kept as a mutant patch under tests/faults/.
     - tests/mutants.sh (``make mutants``, a listed run outside the sign-off rows): 19 mutants, 19
       caught, none missed.
   * - 20
     - tb/run.sh wrote the block decks' corner lines by hand, without the MOShv, HBT and DIO
       libraries, and its crossings existed only in the script.
     - block figures from corners that signoff does not define
     - bbpd, refbuf and bias are deck benches of bench/outside.toml, run with ``signoff sim``, which
       writes the header and the netlists. That file adds the crossing corners slow_cold,
       fast_hot, slow_bcs and fast_wcs, and gives each figure a row, so a missing figure fails.
       tb/run.sh is removed.
     - ``signoff sim bench/outside.toml bbpd|refbuf|bias`` at typical, slow, fast and the four
       crossings (doc/crossings.md).
   * - 21
     - A missing or garbled regwrites.hex, a bad address or a reference edge during the writes did
       not fail the loop bench, because a bad address became a comment line of the log.
     - risks lock_tt (a run from the wrong codes)
     - ctrl_cosim writes the error to its log, raises done so that the deck stops, and ends with
       $fatal. read_ctrl_log fails on error and warning lines and returns the number of writes
       applied, which bench/loop.py compares with the number it wrote.
     - tests/test_ctrl_cosim.py (Icarus alone: missing file, bad address, garbled entry, no end,
       early edge) and tests/test_measure.py.
   * - 22
     - Decks that feed the loop or the model ran with other numerics than the loop: the dco bench
       at trtol 7 against the loop's 3, with fine codes read 0.8 ns after a change, and without
       num_threads=1.
     - risks model_agreement, lock_tt
     - Every deck whose frequency feeds the loop or the model runs at trtol 3 and saves only what
       it reads. The model bench measures the DCO inside the whole core at the loop's 5 ps step.
       The dco bench sets num_threads=1, runs at 2.5 ps with a repeat at 1.25 ps (error 0.03%),
       and waits after each code change for the settling that it measured, printing the least
       margin (settle_margin_ns, 0.06 to 0.32 ns).
     - Bench dco at every corner; bench model (dco_fine_hz, dco_settle_s); bench loop.
   * - 23
     - Found by reading ctrl: the band search kept a bit only above the window count (one count
       fast), the gear shift waited for a whole 2048-cycle count, a band step in tracking kept
       loss of lock armed, the first two filter updates after an entry used decisions from before
       it, and the run-limit register had no floor at 256 cycles.
     - lock_time margin, spurious loss of lock
     - The search keeps a bit at 512 or more. The first count window after an entry is the shorter
       of the search and check windows. Loss of lock is armed only when lock is declared in the
       tracking gear and is disarmed at a tracking band step. The filter and lock detector hold
       for two edges after every entry. Writes of 1 to 15 to the run limit store 16. The cold
       start fell from 49.0 to 34.6 µs in ctrl_tb's own model.
     - tb/ctrl_tb.sv cases for each (search band exact, shift 518 to 534 edges after entry,
       re-arm cases, entry hold, run-limit register), each with a mutant that is caught; bench
       logic (tb/logic_tb.sv around the loop model).
   * - 24
     - On a fresh clone ``make check``, the README's test command, stopped at pytest, and
       ``make loop`` printed nothing for an hour.
     - README commands fail on a fresh machine
     - The Makefile builds build/venv from requirements.txt as a prerequisite of every Python
       step and puts it first on PATH. The bench targets follow the bench's log in its run folder,
       because ``signoff sim`` holds a command's output until the end. .ci/run prints its wall
       time.
     - ``make test``, ``synth``, ``venv``, ``offset`` and ``blocks`` on a fresh clone; ``make check``
       in CI.
   * - 25
     - When the band's lock code lies beyond the fine range, cycle slips every few hundred cycles
       pulled the integrator off the clamp before 128 cycles had passed, so the band step came only
       at the 4096-cycle timeout (a band-35 preset start 5.3 MHz fast: 7 of 8 start errors locked
       after 5690 to 5903 cycles, in the model).
     - lock_time margin
     - The clamp count holds while the integrator is off the clamp, and clears on a passing lock
       window, at the other clamp, at a band step or at an entry to the loop. The same starts
       step from the clamp after 265 to 2500 cycles and lock after 2015 to 4299.
     - tb/ctrl_tb.sv case "band step under cycle slips"; tb/logic_tb.sv case "fine-code saturation
       under cycle slips" (bench logic); mutants ctrl_clamp_consecutive, ctrl_clamp_no_window_clear
       and ctrl_clamp_either_side, each caught.
   * - 26
     - A band step in lock counts its 128 clamp cycles toward the 256-cycle run, so with the
       band-step register 4 LSB off the real step a temperature ramp falls back with 475 to 697 ps
       of error at every band crossing.
     - risks lock in every temperature ramp
     - The run count is to restart at each band step and skip the clamp cycles, and the planned
       spell at acquisition gains after a band step is not a loss. Not built yet: the fall-back to
       the acquisition gear is part of the lock policy that waits (signoff/pending, fallback).
     - Not built yet. The logic bench is to step the band with the register 4 LSB above and below
       the real step.
   * - 27
     - At 196 MHz/V of supply pushing a 60 mV droop for 100 ns moves the phase 294 ps, so the loop
       falls back once a droop, and with a droop every 8 µs lock is low 14% of the time while lol
       never rises.
     - risks the core clock under supply droop
     - The DCO moved to an operating point with its tail mirror in saturation and a capacitor at
       the common source (row 36). The dco bench now measures pushing from 1.14 to 1.26 V at one
       code and one step, and the model bench measures the fast part as a model parameter
       (dco_push_hz_per_v). The fast part fell to -6 to -35 MHz/V, but the settled figure is
       -105 to -134 MHz/V over the corners, because the bias block's idco moves by 6.6% over
       that supply range; the 50 MHz/V goal needs a change in the bias block and is listed
       (signoff/pending, dco_operating_point). The droop case in the model and the count of
       fall-backs belong to the lock policy's fall-back, which is not built (signoff/pending,
       fallback).
     - Bench dco at every corner (push_mhz_per_v, push_fast_mhz_per_v); bench model at every
       corner (dco_push_mhz_per_v). The droop case is not built yet.
   * - 28
     - With the run check off until tracking declares lock, a hit just after a gear shift takes 10
       to 128 µs to relock, so no relock bound separates a hit from a real loss.
     - risks lol and a band search after a hit
     - The run check is to be armed from the gear shift on, with the re-acquisition bound measured
       from fall-back to tracking lock. Not built yet (signoff/pending, fallback).
     - Not built yet. Hits just after a gear shift are planned cases of the logic bench.
   * - 29
     - The tank's common mode is vdd less the PMOS source-gate voltage, so it follows the supply
       one for one: 0.495 V at slow, 0.573 V typical and 0.650 V fast at band 36 (bench div2).
     - risks div2's drive and pushing at the supply ends
     - The DCO's new operating point puts the common mode at 0.70 to 0.71 V at slow, 0.79 V at
       typical and 0.86 to 0.87 V at fast with about 0.39 V a side (doc/dco.md states this range
       as the tank's interface). The div2 and duty benches take their clock from the corner's own
       tank, so they are driven at both ends of it; latch i swings 354.9 mV at typical and
       370.4 mV at slow at 4.0 GHz, where it read 343.9 and 280.5 mV before.
     - Bench dco at every corner (cm_min_v, cm_max_v, tank_low_v, tank_high_v); bench div2 at
       every corner, which prints the tank's common mode and amplitude and holds row
       div2_swing_op; bench duty at every corner.
   * - 30
     - The div2 bench clocked every corner from one sine (0.5 V common mode, 0.35 V peak), and
       the extracted divider's swing in operation at slow read 249 mV at 4.0 GHz, under the
       270 mV of the interface table (at which c2c's input pair gives 83 to 96% of its output at
       400 mV). The extracted latch i carries 4 fF more on each output than latch q and swings
       about 20 mV less.
     - costs margin on duty and c2c at slow
     - The bench measures the tank's common mode and amplitude in a short DCO run of its own and
       clocks the sweep's sources at them through 50 Ω. Row div2_swing_op holds the weaker
       latch's swing at 4.0 GHz at 270 mV or more at every corner: 343.9, 280.5 and 340.1 mV at
       typical, slow and fast on the extracted layout (CI run of commit c15a76e).
     - Bench div2 of signoff/doglock.toml and signoff/div2.toml at every corner (row
       div2_swing_op, row div2_fmax on the extracted layout).
   * - 31
     - The duty bench clocked div2 from a fixed sine (0.6 V, 0.45 V peak) at every corner, and the
       bias deck loaded idco with a bare diode and held the tail drains at 0.35 V, where the div2
       tails sit at 0.18 to 0.39 V in operation.
     - benches miss the corner's own drive and load
     - The duty bench holds the DCO, its coil and the bias block at band 36 and half the fine code,
       so div2 is clocked by the corner's own tank. tb/bias.sp loads idco with the DCO's
       own mirror diode, filter, enable and bypass, and holds the div2 tail drains at 0.28 V and
       the c2c tails at 0.40 V, their levels at typical.
     - Bench duty at every corner and in the mismatch samples; bench bias of bench/outside.toml
       at typical, slow and fast (every row met, idco 99.85, 114.64 and 95.89 µA).
   * - 32
     - The goal of 45 CPU minutes on the loop bench read 68.86 on another machine of this kind,
       whose loop ran at about 62 CPU minutes a simulated µs against 27 to 30 here, so CI failed
       although every bench had run.
     - fails CI on a slower machine
     - No row or goal bounds seconds or CPU minutes. Rows loop_points and loop_cycles hold the
       closed loop's accepted time points and simulated reference cycles a quarter over the
       passing run (247,056 and 134.1). CPU minutes are printed (doc/cpu.md).
     - Bench loop at typical (rows loop_points and loop_cycles); tests/test_measure.py on the
       rusage lines, including a missing and a garbled count.
   * - 33
     - Tried as a new user would: doc/sweep_long.md named this machine's run folders; ``make
       model`` exited 2 on the unmeasured rj row without saying that the row is pending; the
       README's model/run.py line failed as written; model/run.py answered a garbled or missing
       parameter file with a traceback and a zero fine step with a bare ZeroDivisionError.
     - README commands fail or mislead
     - bench/sweep_long.py writes bench and corner names only. The single-bench targets run
       bench/pending_rows.py after ``signoff sim``, which prints the pending reason of each
       failing listed row and fails on an unlisted one. The README line names the venv's Python
       and --out. model/run.py gives a one-line error naming the file, line and entry.
     - tests/test_sweep_long.py, tests/test_pending_rows.py and tests/test_model.py (garbled line,
       missing file, missing entry, zero fine step); ``make model`` and ``make block-bbpd`` run
       by hand.
   * - 34
     - At slow_cold (ss, 1.14 V, -40 °C) the output duty reads 48.55% over the corner and 45.33 to
       52.78% over 30 samples, two outside 47 to 53%, because the converter's slicing inverter
       barely amplifies there. The converter's edges into tspc16 are 45 to 73 ps at the
       crossings, over the interface table's 40 ps.
     - misses duty at the cold end of the range
     - Mended in c2c: a 4 µm pair at 150 µA with 3.35 kΩ loads, a 4 µm slicer with 20 kΩ
       feedback and the restoring PMOS at 0.2 µm (doc/crossings.md). A stronger input stage alone
       (a 4 µm pair, 200 µA, 2.5 kΩ) held slow_cold but moved the centre up about 0.8 points at
       typical and slow, and was not taken. At slow_cold 30 samples read 47.45 to 52.14%
       (σ 1.32%) at commit 9b287a9. The edges into tspc16 stay over 40 ps after three recorded
       attempts (60/46 ps at typical, 70/65 ps at slow); tspc16 counts every period, and the
       row is listed (c2c_edges).
     - Bench duty of bench/outside.toml at slow_cold with 30 samples; bench duty of
       signoff/doglock.toml at every corner with 30 samples at typical and slow; bench tspc16 of
       bench/outside.toml at every corner and crossing (doc/crossings.md).

   * - 35
     - With the converter of row 34, CI stopped on two decks: the detector decks of the model and
       cycles benches found no operating point at fast, with tspc16 running from its first
       stage, and the loop bench's 50 ns timing run read its first divider period 206 ps short,
       over the start check's 1%, because tspc16 left reset while the converter's output was
       still moving from its operating point and counted that move as a ck edge.
     - stops CI
     - The detector decks hold tspc16 in reset through the operating point and release it through
       a kit buffer, with a hint on the converter's slicing nodes. The loop's start check leaves
       out the first divider period; every later period must be within 1%.
     - Benches model and cycles at fast (`signoff sim signoff/doglock.toml model --corner fast`,
       and cycles: every row met but rj, which waits for the noise budget);
       tests/test_measure.py (a short first period passes only when
       skipped, a short second period fails); bench loop at typical in CI.

   * - 36
     - The tank's lowest point was 0.08 to 0.10 V at every corner against a tail near 0.15 V, so
       the NMOS pair and the 1:48 tail mirror ran in triode for part of every cycle; the mirror,
       designed for 4.8 mA, gave 3.07 to 3.70 mA, and about 0.2 V was unused at the top.
     - risks pushing, tail noise and div2's drive
     - The pairs were widened to 300 µm (NMOS) and 270 µm (PMOS), the mirror became 1:24 of
       20 by 1 µm fingers for 2.4 mA, and 0.94 pF of cap_cmim holds the common source against
       the pairs' current at 2f0. The tank now runs from 0.30 to 1.11 V at slow and 0.45 to
       1.27 V at fast, and the tail keeps 0.148 (typical), 0.034 (slow) and 0.213 V (fast) over
       its saturation edge, with 2.50, 2.73 and 2.54 mA against 2.41, 2.77 and 2.32 mA by design.
       At the slow_bcs crossing the tail dips 43 mV under its edge (listed,
       crossing_dco_tail_bcs). A 3.8 pF common-source capacitor was tried first and set the
       DCO 40 MHz low for a nanosecond after the operating point, which put the whole transistor
       loop 64% off the model (doc/failures.md).
     - Bench dco at every corner (tank_low_v, tank_high_v, tail_margin_v, tail_share_pct) and at
       the crossings (doc/crossings.md); bench loop at typical (model_agreement).
   * - 37
     - The tail path alone was estimated at 180 pA/√Hz, -103.4 dBc/Hz at 1 MHz from 4 GHz, 31%
       of the power that rj allows before any other source, with the filter's corner at 150 kHz
       and a MOS capacitor whose gate current dropped 0.4 to 0.7 mV across the filter resistor.
     - risks rj
     - The mirror's fingers are 1 µm long at 100 µA each, and the filter is 0.82 MΩ of rhigh
       with 19 pF of cap_cmim (16 µs, a corner near 10 kHz), with the fast-start bypass kept.
       The tail path now reads -112.1 (typical), -116.4 (slow) and -107.7 dBc/Hz (fast) at 1 MHz;
       the -115 dBc/Hz goal is missed at typical and fast, where kitail is largest, and listed
       (signoff/pending, dco_operating_point). Through the tracking loop it remains the largest
       source of random jitter, well inside row rj.
     - Bench dco at every corner (tail_noise_1mhz_pa, tail_pn_1mhz_dbc, kitail_mhz_per_ma); bench
       model at every corner (rj_rms_ps and the tail's share, doc/budget.md).
   * - 38
     - A 60 mV step of the DCO's and the bias's supply moved the DCO 244 to 387 MHz/V within
       3 ns, almost all of it through the tail node, and a -60 mV step for 100 ns accumulated
       -422 ps of phase at typical and -575 ps at slow. A slope at 1.2 V alone understates
       pushing where a droop enters the voltage-limited regime.
     - risks the core clock under supply droop
     - With the tail in saturation the step's fast part is -6 to -35 MHz/V; the settled part
       follows the bias block's idco (row 27). The dco bench steps both supplies from 1.14 to
       1.26 V and also starts a run at 1.26 V from its operating point for the settled figure.
     - Bench dco at every corner; bench model at every corner (dco_push_mhz_per_v).
   * - 39
     - The loop bench is CI's critical path, and it ran at about 62 CPU minutes a simulated µs on
       another machine, twice the project's own figure, so a bench added after it or a fault
       that reruns a long bench at every corner stretches CI's wall time past its limit.
     - risks CI's time limit
     - The spur bench (about 5 CPU minutes a corner) and the noise budget's decks (about 3 CPU
       minutes a corner, inside the model bench) run beside the loop bench. The fine_width
       fault aims at a row on dj_pp_ps at typical alone (dj_limit_cycle_typical), so it reruns
       the model bench at one corner instead of three. Every bench prints its CPU minutes, and
       the loop's cost is bounded by counts (rows loop_points and loop_cycles).
     - CI's wall and CPU minutes in doc/cpu.md; rows loop_points and loop_cycles.
   * - 40
     - The new DCO's mirror gate sits behind 16 µs of filter, and the tail device's gate-drain
       capacitance, about 1% of the filter's, couples every move of the tail node's mean into it.
       A run started from the operating point holds the DCO about 2 MHz off for tens of
       microseconds, and a code reached through a sweep of bands reads up to 8.4 LSB off a run
       started at it (fast), so the cycles bench stopped at every corner in CI.
     - stops CI; offsets the model's DCO table from the transistor loop
     - The cycles bench sweeps the neighbouring bands when the guessed band misses 4.0 GHz and
       repeats its start run at a retrimmed code until it lies within 3 LSB. The whole loop at
       typical reads preset_error_mhz +0.49 and step_err_pct within the row. The filter is now
       77 pF behind 0.20 MΩ, about the same corner, with an rppd fast-start timer, so a 0.14 V
       move of the tail node moves the gate 0.31 to 0.59 mV instead of 1.11 to 2.05 mV
       (doc/dco.md, Gate memory). The retrim stays in the cycles and spur benches.
     - Bench cycles at every corner (start_run_N_preset_error_mhz); bench loop at typical
       (preset_error_mhz, model_agreement); the gate-memory runs of doc/dco.md at the seven
       points.
   * - 41
     - With two cycles of latency the closed loop's -3 dB point sits about 2.4 times above the
       crossover, so a -3 dB frequency under 12.5 MHz needs a crossover at or under 5 MHz. The
       acquisition gear's σ is its own limit cycle, which scales with its proportional step, so
       its gain per cycle stays at 0.44 to 0.47 and its -3 dB frequency near 19 MHz whatever
       gains are chosen. The tracking gear reads 15.7, 14.5 and 17.0 MHz at -3 dB with every
       noise source in (crossover 7.0, 6.2 and 8.0 MHz).
     - risks both bandwidth rows as a customer reads them
     - The plan holds the tracking gear's -3 dB frequency under 12.5 MHz with 45 degrees of
       margin, and reports the acquisition gear's -3 dB frequency and peaking as those of a
       slewing mode, its crossover row holding. The tracking gains for a crossover at or under
       5 MHz are not placed yet (signoff/pending, bw_tracking_3db).
     - Bench model at every corner (bw_trk_3db_mhz, bw_trk_peaking_db, bw_acq_3db_mhz); the
       gains that meet them are not built.
   * - 42
     - Coarse cells drawn as separate devices would take the DCO from 172 to 400 MOS devices and
       add about 90 CPU minutes to the benches that hold it. The overlap loss at slow and cold
       came from the pull-ups: bit 0's 2 µm pull-up (about 1.2 kΩ) is near its switch node's
       1.18 kΩ reactance and leaves 17 fF in the off cell instead of 15 fF.
     - costs CI's time limit; blocks dco_band_overlap at the crossings
     - Every bit is the unit cell (28 fF cap_cmim, 64 µm switch, 0.25 µm pull-up) with m=2^b on
       each of its three devices, so the DCO keeps 172 MOS devices. A netlist of separate cells
       (analog/gen_dco.py --separate) read the same f_low, f_high, overlaps and steps at
       slow_cold within 0.4 kHz, for 4.56 CPU minutes against 2.31.
     - Bench dco_cells of bench/outside.toml at slow_cold; bench dco of signoff/doglock.toml at
       every corner and of bench/outside.toml at the four crossings (doc/crossings.md).
   * - 43
     - With the gate of the fine unit on the tank, a unit has its high capacitance when its code
       line is low. ctrl raises the integrator and turns prop on for an early decision, which
       with the flipped unit raises the frequency, so both gears become positive feedback. The
       logic bench would stay green, because its hand-written table keeps a negative fine slope.
     - blocks every lock row once the fine unit is flipped
     - ctrl drives every fine, half and prop line as the complement of its bit. The model's
       table gives each step per line raised, with the measured sign, and bench/codes.py maps
       codes to lines for every Python bench. The fine units in analog/dco.sp have the gate on
       the tank and the code on source and drain.
     - Bench logic, case fine-code polarity, with the flipped unit's sign in its table;
       tests/test_logic_polarity.py runs it with a table of the old sign and with
       tests/faults/ctrl_fine_polarity.patch, and both fail. Bench loop at typical (lock_tt,
       model_agreement) with the flipped units in CI.
   * - 44
     - div2 needs the bias block's vbn and both converters as loads. With the bias block in the
       bench, signoff fails the row of the div2 configuration (a block with no layout); with a
       bench source for vbn, an ideal source stands in for an IP block and loses the bias's
       spread of tail current (812 to 1640 µA), which sets fmax and swing. At slow and cold
       ISS·RD with the clock parked is 250 mV, from the bias's 1/(μR), which AC coupling of the
       clock pair does not mend.
     - leaves the div2 configuration open; blocks div2_swing_op at the cold crossings
     - The div2 configuration stays OPEN on its 'tool:' row, and the div2_fmax row of
       signoff/doglock.toml, on the same extracted netlist, is the own check until the bias and
       c2c are drawn as well. ISS·RD is to be re-centred about 8% up (about 370 mV at typical);
       not built yet (signoff/pending, crossing_div2_swing_cold and crossing_div2_swing_bcs).
     - `signoff run signoff/div2.toml` in CI (SIGNOFF OPEN on div2:spec:div2_fmax alone); row
       div2_fmax of signoff/doglock.toml at every corner; bench div2 of bench/outside.toml at
       the crossings.
   * - 45
     - At the fast corner the DCO moves -140.3 MHz per mA of tail at 2.32 mA, so 2% of idco over
       the supply range is 54 MHz/V from the bias alone; at slow_bcs the DCO's own -76.7 MHz/V
       (tail in triode) misses 50 MHz/V without the bias. The bias block's idco moves 6.6% from
       1.14 to 1.26 V at typical.
     - risks the core clock under supply droop (row 27)
     - The plan holds idco within 0.5% over the supply at every corner by cascoded or regulated
       mirrors, the DCO's own pushing at a fixed idco within 35 MHz/V, and pushing printed at
       every corner and crossing. The bias block's core and output mirrors are cascoded, and
       idco moves 0.22 to 0.45% from 1.14 to 1.26 V at the seven points. The DCO's own pushing at
       slow_bcs, where the tail is in triode, is not mended (signoff/pending,
       crossing_dco_tail_bcs).
     - Bench bias_supply of bench/outside.toml at the seven points (row bias_idco_supply); bench
       dco at every corner and crossing (push_*_mhz_per_v).
   * - 46
     - model.rj_rms_ps (0.087 ps at typical) is the linear small-signal sum of the sources
       through the tracking gear's linearised loop. In a bang-bang loop the noise dithers the
       limit cycle into a hump between about 1 and 10 MHz, which that sum leaves out: a
       quantised recursion of the tracking gear with the same sources gave 0.46 to 0.51 ps, and
       the model bench's noisy tracking logs hold 0.27 to 0.62 ps rms. The dividers and c2c have
       no line in the budget.
     - risks the rj figure that the datasheet states
     - The figure is to be the phase noise of the noisy model itself, integrated from 10 kHz to
       62.5 MHz over 8 positions and 2 seeds of 100 µs records, with a line for the dividers; not
       built. Until then signoff/pending holds the method item rj_method with these figures, and
       the datasheet prints it beside the row rj.
     - Row rj in CI (linear figure); the noisy model's figure is not built (rj_method,
       budget_dividers).
   * - 47
     - ref_spur_dbc (-80.87 dBc at typical) is read at ±125 MHz only, while the fine code
       switching at every reference edge is a period-2 pattern whose tones lie at odd multiples
       of 62.5 MHz: the same run's clk_out holds -63.0 dBc at ±62.5 MHz and -65.6 dBc at
       ±250 MHz. The bench feeds only vdd through a lead, drives the code lines from ideal
       sources and runs the DCO 1.31 MHz off 4.0 GHz.
     - risks the spur figure that the datasheet states
     - The bench is to feed vdd and vss each through 1 nH and 0.5 Ω, drive the code lines from
       kit buffers on a logic supply with its own lead, start the DCO on frequency, and print the
       largest tone at every multiple of 62.5 MHz up to 1 GHz with the deck's numerical floor; not
       built. Until then signoff/pending holds the method item spur_tones with these figures, and
       the datasheet prints it beside ref_spur.
     - Row ref_spur in CI (±125 MHz only); the bench of every tone is not built (spur_tones).
   * - 48
     - Tried as a new user would on a fresh clone: ``make model`` stopped in 2 s on 14 rows with no
       div2 GDS and no word of ``make layout``; after it, the bench printed nothing for about
       9 minutes while the noise budget's decks ran; ``make model CORNER=nokit`` gave a clear
       error, then a misleading second one, and left an empty run folder; model/run.py on a
       parameter file whose loop cannot hold lock ended in a traceback and left 24 run folders.
     - costs a new user's first hour
     - Every bench target builds the venv and the div2 layout; bench/corners.py stops an unknown
       corner before anything is removed or started; the budget's, spur, cycles and div2 decks
       print a progress line each CPU minute and at their end; model/run.py ends such a run with
       one error line naming the parameter file and the case, and removes the folders it made.
       The README opens with the prerequisites, the set-up, the main job and the test command.
     - tests/test_corners.py, tests/test_progress.py and tests/test_model.py; ``make model
       CORNER=nokit`` on a fresh clone (one error, exit 2, no run folder).
   * - 49
     - The fine_width fault reran the whole model bench (every block deck, the noise budget's
       decks and the model) after the loop bench, about 12 CPU minutes on a machine twice as slow
       as this one, where CI took 124 minutes against its limit of 120.
     - risks CI's time limit
     - The fault is aimed at a short bench, fine, which runs the model bench's DCO and detector
       decks and the model's noiseless limit-cycle sweep alone (row dj_fine_typical, 3 ps at
       typical), 2.3 CPU minutes. The logic's flow runs beside the loop bench, never after it.
     - Bench fine at typical (1.92 ps, the model bench's figure); the fault entry in CI.
   * - 50
     - The fine unit with its gate on the code line and source and drain on the tank at 0.7 to
       0.9 V has only about 0.43 V of gate drive when on, near threshold at slow and cold, so the
       fine LSB spread from 214 kHz (slow_cold) to 371 kHz (fast_hot).
     - risks dco_band_overlap and dj_limit_cycle at the crossings
     - The unit has its gate on the tank and the code on source and drain: two copies of a 0.15
       by 0.195 µm device, with the half and prop units one copy each (doc/failures.md).
     - Bench dco at every corner and crossing (fine_lsb_khz, kdco_half_khz, kdco_prop_khz).
   * - 51
     - The constant-gm core's drains followed vdd, so idco rose 6.6% from 1.14 to 1.26 V at
       typical and 9.5% at slow_bcs. Its current law also puts 47% more tail current at slow_bcs
       than at typical, where the tail's headroom is least.
     - blocks the pushing goal; the tail leaves saturation at slow_bcs
     - Cascoded core and output mirrors (the supply part, met). A current law that does not rise
       at slow_bcs is not in the design: a mix with a threshold-referenced loop on rppd held the
       tail in saturation at every crossing but failed duty_mismatch_slow and the operating point
       of the whole-core decks at fast in CI, and was taken back (doc/failures.md;
       signoff/pending, crossing_dco_tail_bcs).
     - Bench bias_supply and bench bias of bench/outside.toml at the seven points; bench dco at
       every corner and crossing (tail_margin_v).
   * - 52
     - Supply pushing was measured under conditions that disagreed tenfold: the dco bench stepped
       the DCO, the bias and the code drivers together at band 26 with every fine line low, and
       the model bench's deck held the fine lines high from fixed sources. In lock about half the
       fine lines are high, and their level follows the code drivers' supply.
     - risks the pushing figure that the datasheet states
     - The dco bench measures pushing at a lock-like code (band 31, half the array large) in two
       stated cases, the whole IP's supply stepping and the code drivers held, each 5 ns after the
       step and settled, and prints the worse of the four.
       The model bench's deck held div2 on the fixed supply while the DCO's stepped, which read
       about -115 MHz/V against -20 MHz/V with div2 stepping too (doc/model_bench.md). It now
       steps the whole IP's supply, as the analog blocks share one pin, with a settled run beside
       the step run.
     - Bench dco at every corner and crossing (push_ip_5ns, push_ip_settled, push_held_5ns,
       push_held_settled, push_worst); tests/test_dco_post.py; bench model at every corner
       (dco_push_mhz_per_v, dco_push_settled_mhz_per_v); tests/test_model_bench.py.
   * - 53
     - The dco bench stopped at slow_cold in its noise run's operating point, so no row figure
       printed there. Its supplies were piecewise-linear sources without a dc value, which
       ngspice's source stepping does not ramp in a plain operating point.
     - hides every DCO figure at slow_cold
     - The supplies carry a dc value equal to their waveform's start (doc/failures.md).
     - Bench dco of bench/outside.toml at slow_cold (every figure printed).
   * - 54
     - The earlier fast-start timer of the mirror-gate filter was rhigh, which released the
       bypass from 0.84 to 2.48 µs after en over the seven points, and a pull-down on the gate
       leaked 11 nA at fast_hot, 9.3 mV across the filter resistor.
     - delays the DCO's settling at the bcs crossings; offsets the tail 5.7% at fast_hot
     - The timer is rppd into 4 pF and releases 1.93 to 2.94 µs after en, after the tail has
       settled on the diode, and the gate follows idco to vss through the closed bypass while en
       is low.
     - Start-up runs of doc/dco.md at the seven points; bench bias of bench/outside.toml
       (startup_en_ns, startup_ramp_ns).
