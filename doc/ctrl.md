# ctrl

ctrl is the logic of doglock. It runs on clk_ref (125 MHz) with an asynchronous active-low reset and holds the start-up sequencer, the band search, the PI loop filter with its two gears, lock and loss-of-lock detection and a small register block. Every code is a capacitance code, so the logic raises the fine code when early is high (DCO fast).

## Decision path

early settles 0.05 to 1.0 ns after a rising edge of clk_ref, while the clock tree is still delivering that edge to the flops. We therefore capture it on the falling edge, register it on the next rising edge and register the new code on the rising edge after that. The latency is exactly two reference cycles, in both gears and for the proportional and integral paths alike.

## Loop filter

The integrator holds the fine code in units of 1/64 LSB from 0 to 64 LSB, with an anti-windup clamp at both ends. The thermometer takes the integer part (unit i is on for i below it), and half carries the first fractional bit, so the DCO sees the integrator resolved to half an LSB.

The fine, half and prop units are MOS capacitors with the gate on the tank, which are large while their line is low. The output registers therefore drive fine[i], half and prop as the complement of their bits: a line is low while its unit is on. The reset values and the preset follow the same rule, and the read-back registers give the integrator's code, not the lines. bench/codes.py holds the same mapping for every Python bench that drives the lines.

| Gear | Thermometer | prop | Integral gain |
|---|---|---|---|
| acquisition (gear = 0) | integer part ± 4 LSB on early, clipped to 0..64 | low | 1/4 LSB a cycle |
| tracking (gear = 1) | integer part | early (±1/4 LSB about its mean) | 1/64 LSB a cycle |

The filter keeps the last 16 integrator values and their running sum. At the gear shift the integrator takes their mean, so tracking starts within about one LSB of the lock point. Any jump of the integrator (a load or a band step) refills the history with the new value.

The filter and the lock detector hold for the first two edges after every entry to the loop (from the realignment, a preset start or a restart after loss of lock). The two decisions in the pipeline then were taken before the entry, while the divider was held in reset or before the presets were loaded. The first update therefore comes at the third edge and uses the decision of the first edge after the entry, so the codes stay at their loaded values for two cycles.

## Lock and loss of lock

Over a window of W cycles the lock detector counts sign changes of early and notes whether the integrator touched either clamp. A window passes when the count reaches the threshold with the integrator off both clamps throughout.

With two cycles of latency the steady limit cycle is about 12 cycles long and holds two sign changes, so a held loop gives about W/6 changes. Detector noise raises that toward W/2, and a slewing loop gives almost none. The default threshold is therefore W/8 (16 of 128). A threshold of W/4 is never reached by a noiseless loop, which matters for the transistor run. In the tracking gear the half-LSB code and the 1/64 LSB step stretch the noiseless limit cycle to about 64 cycles, so that gear has its own threshold (register 0xF, 2 by default).

The first passing window in acquisition shifts the gear. lock is asserted only when a window passes again in the tracking gear, and that also arms loss of lock. Both also need the last fdiv count window since the count's restart to be within one count of its length. This rejects the false lock of a reference outside every band, where the divider slips every few cycles and early changes sign as often as in lock.

The count restarts at every entry to the loop and at every band step. Its first window after a restart is the shorter of the search window and the check window (512 cycles at the reset values), and the windows after it take the check window (2048 cycles). A whole 2048-cycle window would hold the gear shift for 16 µs after every entry. One count over 512 cycles is 7.8 MHz at the DCO, and a loop that slips cycles at that error changes sign only twice in 512 cycles, far below any lock threshold, so the short first window loses nothing as a guard.

Once armed, loss of lock is either a run of equal decisions of at least the run limit (256 cycles) or an fdiv count window off by two or more. It sets the sticky lol bit, drops lock and restarts calibration from the band search. In preset mode it restarts from the presets instead.

fdiv is counted by a 12-bit Gray counter in its own domain and synchronised into clk_ref by two flops. The first snapshot of a count window waits four cycles after a restart, so that a divider started or realigned at the restart is counted over a whole window.

## Calibration

In reset every enable is low, div_rstn is high, the band is 32 and the fine code is 32 LSB (fine[31:0] low, fine[63:32], half and prop high). After reset in normal mode the sequencer asserts bias_en, then dco_en after 64 cycles and div_en after 128, and starts the band search at 256 cycles. The search sets the band bits MSB first with the fine code at 32 LSB. For each bit it waits 32 cycles, counts fdiv over 512 cycles and keeps the bit unless the count is below 512 (DCO already slow). The divider is then held in reset by div_rstn for four cycles and released on a reference edge, and acquisition starts.

One count over 512 cycles is 7.8 MHz at the DCO, about one band step. Keeping the bit only on a count above 512 would end the search on a band at least a count fast at 32 LSB, whose lock code lies between 32 and 95 LSB, so the cold start would usually need a band step. Keeping it on a count of 512 or more puts the lock code between about 1 and 63 LSB.

- A band is stepped when the integrator has been at one clamp for 128 cycles, which need not be consecutive (see below). At the top clamp the band goes up (more capacitance) and the integrator moves down by the band step (34 LSB), and the other way at the bottom clamp.
- If acquisition has not locked after 4096 cycles, the band steps toward the sign of the last count error, or nothing happens when that error is within one.
- A step that would leave band 0 or 63 asserts cal_fail. The logic then holds every code and keeps lock low until the next go or reset, so a reference outside every band ends in cal_fail rather than a false lock.
- A band step in the tracking gear runs 64 cycles with the acquisition gains and then repeats the gear shift with its averaging. lock stays asserted meanwhile, and gear reads 0 for those 64 cycles. Loss of lock is disarmed at the step and armed again only when a window passes in the tracking gear. If that has not happened within the acquisition timeout after the repeated shift, lock is treated as lost (lol, restart), so a band step that lands badly cannot leave lock high and unwatched.

### Band step under cycle slips

When the lock code lies beyond the fine range, the DCO is still off frequency at the clamp, and the phase error grows there until the loop slips a reference cycle. The slip reverses the decisions, and the integrator leaves the clamp for an excursion of about 340 cycles before it comes back. With the stand-in table of the loop model and a preset start in band 35 (5.3 MHz fast at the top clamp), the integrator stayed at the clamp for 56 to 62 cycles between slips. A count that cleared whenever the integrator left the clamp therefore never reached 128, and 7 of 8 start errors from -4 to 3 ns stepped the band only at the 4096-cycle acquisition timeout.

The clamp count now holds while the integrator is away from the clamp. It clears when a lock window passes, and it restarts when the integrator reaches the other clamp, at a band step and at every entry to the loop. A passing window needs the decisions to change sign often with the integrator off both clamps, which a slipping loop never shows, while a loop that has settled near the end of the range passes windows between its touches of the clamp, so those touches do not add up to a step. We kept the other two candidates out for these reasons:

- A shorter acquisition timeout steps by the sign of the fdiv count. A loop that slips once in about 400 cycles reads only one or two counts off over the first 512-cycle window, which is within the tolerance or just beyond it, and the timeout must also leave room for the transient of a start that needs no band step.
- The integrator's mean over a slip period sat near 46 LSB in the band 35 runs, a value that a band holding its lock code also reaches, so the mean cannot tell the two cases apart.

In the loop model's bench (logic_tb, fine-code saturation under cycle slips) every start error from -4 to 3 ns now steps the band from the clamp, the first step after 261 to 2477 cycles, and locks after 2003 to 4228 cycles (tb/logic.sh with tests/cases/model_params_typical.txt). Before the change the same case locked after 5686 to 5899 cycles in the seven starts that waited for the timeout. Every start there steps twice, from band 35 to 36 and then to 37. The first step lands the integrator at 30 LSB while band 36 holds 4.0 GHz at 57 LSB, and the acquisition transient overshoots into the top clamp for 128 cycles, as in the cold starts whose search ends on band 36. Both bands hold the lock code, so this costs time only.

### Cold-start timing

The times below are from reset release at ctrl's reset values, taken from tb/ctrl_tb.sv's cold-start case. Its loop is the bench's own noiseless reference-edge model with a linear DCO table (4.0 GHz at band 31, 36.3 LSB), not the loop model or a transistor run.

| Step | Reference cycles | Time |
|---|---|---|
| start-up waits | 256 | 2.0 µs |
| band search, 6 × (32 settle + 4 + 512 count + 1) | 3294 | 26.4 µs |
| realignment, first count window, gear shift, lock in tracking | 776 | 6.2 µs |
| total | 4326 | 34.6 µs |

The gear shift comes at the first passing lock window after the first count window has ended, 518 cycles after the loop entry, and lock one window later. Before the search and count-window changes above, the same case ended the search on band 30, stepped the band after 128 cycles at the clamp and waited for a whole 2048-cycle count before the gear shift, and locked at 49.0 µs.

## Preset mode

With control mode set, a go strobe starts straight in the acquisition gear from the band and fine presets, with every enable and div_rstn high and no realignment. The transistor run uses it after presetting every divider node. The control write with go must be the last write, because the presets are loaded on the edge that follows it.

## Registers

Writes take effect on the rising edge with reg_we high. reg_rdata is combinational from reg_addr.

| Address | Field | Reset | Meaning |
|---|---|---|---|
| 0x0 | [0] mode | 0 | 0 normal start with band search, 1 preset start |
| 0x0 | [1] go | 0 | strobe, restarts in the selected mode, reads 0 |
| 0x0 | [2] lol_clear | 0 | strobe, clears lol, reads 0 |
| 0x1 | [5:0] band_preset | 32 | band of the preset start |
| 0x2 | [7:0] fine_preset | 64 | integrator of the preset start in half LSB, values above 128 load 128 |
| 0x3 | [7:5] acq_prop | 4 | acquisition proportional step in LSB |
| 0x3 | [4:0] acq_int | 16 | acquisition integral gain in 1/64 LSB a cycle |
| 0x4 | [5] trk_prop_en | 1 | proportional unit on in tracking |
| 0x4 | [4:0] trk_int | 1 | tracking integral gain in 1/64 LSB a cycle |
| 0x5 | [7:0] lock_window | 128 | lock window W in cycles, 0 means 256 |
| 0x6 | [7:0] lock_threshold | 16 | sign changes a window needs |
| 0x7 | [7:0] run_limit | 16 | loss-of-lock run in units of 16 cycles, 0 disables, writes of 1 to 15 store 16 |
| 0x8 | [3:0] check_log2 | 11 | lock and loss-of-lock count window, log2 of cycles (the first window after a restart is at most the search window) |
| 0x8 | [7:4] search_log2 | 9 | band-search count window, log2 of cycles |
| 0x9 | [6:0] band_step | 34 | integrator jump at a band step in LSB |
| 0xA | [7:0] clamp_wait | 128 | cycles at one clamp before a band step, counted since the last passing lock window |
| 0xB | [7:0] acq_timeout | 64 | acquisition timeout in units of 64 cycles, 0 disables |
| 0xC | status, read only | 0x00 | [0] lock, [1] lol, [2] cal_fail, [3] gear, [6:4] state |
| 0xD | band, read only | 32 | current band |
| 0xE | fine, read only | 0x20 | [6:0] integer part of the integrator, [7] half |
| 0xF | [7:0] track_threshold | 2 | sign changes a window needs in the tracking gear |

Both count-window fields read as 11 when written above 11. The run limit has a floor of 256 cycles, because the runs of equal decisions that follow a gear shift can approach that length. A write below the floor is stored as the floor and reads back as such. A preset run can write the lock window alone (0x05 gives 32 cycles), because the search window is not used there. The state field reads 0 start-up, 1 settle, 2 count, 3 realign, 4 loop and 5 failed.

## Verification

We check ctrl in two Icarus benches. tb/ctrl_tb.sv closes the loop around its own linear reference-edge model, and in its open-loop cases it drives early and fdiv itself and predicts the integrator, thermometer, half and prop at every edge. tb/logic_tb.sv closes the loops around the loop model (model/doglock_model.sv) with the hand-written typical parameters, and tb/logic.sh runs it beside the reset test as the sign-off bench logic, which prints failures, cases and reset_unknowns.

| logic_tb case | Checked |
|---|---|
| cold start | enables at 0, 64 and 128 cycles, lock on the band that holds 4.0 GHz within 100 µs, 2000 cycles held |
| loss of lock and relock | lol after a 3 MHz step (run limit) and a 40 MHz step (count), relock with lol held, lol cleared by a write |
| reference above and below every band | cal_fail at band 0 and 63 within 100 µs, no lock before it, codes held and lock low for 500 cycles |
| fine-code saturation | preset one band off with its lock code beyond the range, exactly one band step, lock |
| fine-code saturation under cycle slips | preset in band 35 (lock code about 20 LSB beyond the range) at start errors -4 to 3 ns, first band step from the clamp before the acquisition timeout, steps only upward, lock on band 36 or 37 within 100 µs, 500 cycles held |
| register access | reset values, read back, read-only fields, the run-limit floor |
| reset in mid-acquisition | every output at its reset value as soon as rst_n falls, then a whole cold start |
| early at 0.05 ns and 1.0 ns | lock from a preset start |
| fine-code polarity | lock from a preset at the lock point on its band, 500 cycles held, then a DCO 0.5 MHz fast met by 1.2 to 2.6 LSB more units on |

With the typical table the polarity case moved the integrator by 1.96 LSB. With a table of the old sign (tests/cases/model_params_gate_on_line.txt) or with the planted bug tests/faults/ctrl_fine_polarity.patch, which drops the output inversion, ctrl still raised lock after 1157 cycles while the loop slipped cycles (detector error ±4 ns), and the integrator moved 1.96 LSB the wrong way. The case fails on both, and tests/test_logic_polarity.py runs all three. The lock detector alone therefore does not show a loop of the wrong sign.

ctrl_tb's open-loop case for band steps under cycle slips drives stays at the top clamp between excursions of 100 cycles. It checks that the band steps on exactly the 128th cycle at the clamp, that a passing lock window clears the count and that a visit to the bottom clamp restarts it.

Every held lock also checks that each integrator step in tracking is set by the decision of exactly two edges before, and that the detector error stays within 20 ps. `make mutants` applies each mutant in tests/faults to a copy of the tree, runs ctrl_tb there and lists every mutant as caught or missed.

## Cosimulation

bench/ctrl_cosim.sv places ctrl in ngspice's d_cosim through Icarus. It takes din = {fdiv, early, clk_ref, rst_n} from MSB to LSB and gives the 80-bit dout below. The Icarus shim holds at most 32 bits a port, so dout leaves as three ports (dout[79:48], dout[47:16], dout[15:0]) in that order. The deck lists the 80 output nodes from dout[79] down to dout[0], as it would for one vector.

| dout bits | Signal |
|---|---|
| 79:16 | fine[63:0] |
| 15:10 | band[5:0] |
| 9, 8 | half, prop |

The fine, half and prop bits of dout are ctrl's lines, low for a unit that is on.
| 7, 6, 5, 4 | div_rstn, bias_en, dco_en, div_en |
| 3, 2, 1, 0 | lock, lol, cal_fail, gear |

When rst_n rises the wrapper applies regwrites.hex from the run folder. Each line holds one word {address padded to 8 bits, data}, and an address of FF ends the list. The writes run on an internal clock of 2 ps period with one more edge after the last write, and the clock is then handed to clk_ref while both are low. Seven writes end within 20 ps of reset release, so the codes sit at their presets well before the first reference edge at 2 ns. The filter then holds for the first two reference edges, as after any entry to the loop. The wrapper gives ctrl its own falling edge of reset at 1 ps, because the shim sets din before the processes wait on it. Note that d_cosim (delay) and adc_bridge (rise_delay, fall_delay) default to 1 ns of delay, so the deck must set them.

The wrapper stops with $fatal when regwrites.hex is missing, holds an unreadable entry or an address above 0F other than FF, has no FF end, or when clk_ref rises before the writes end. Because d_cosim keeps running with frozen outputs once Icarus finishes, it first writes `# error: ...` to ctrl_log.txt and raises done, so the deck stops. After the writes it logs `# N register writes applied`, which the loop bench compares with the number it wrote.

ctrl_log.txt has one line per rising edge of clk_ref after the writes:

| Column | Content |
|---|---|
| time_ps | time of the edge |
| early | decision taken on the falling edge before this edge |
| integ, integ_lsb | integrator in 1/64 LSB and in LSB |
| thermometer, half, prop | fine code after this edge: units on and the half and prop bits, read back from the lines |
| gear, lock, lol, band, state | status after this edge |
| fdiv_count | count of the window that ended at this edge, or "-" |
