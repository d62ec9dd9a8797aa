# Design failures

Each failure met while building doglock, with its cause and the fix that was kept.

## Oscillator

- **The first tank ran at 10 GHz.** Device parasitics gave only 0.25 pF differential against the
  1.39 pF needed with no fixed cap_cmim. The NMOS pair is now 420 µm, and the band switches have a
  junction 1.6 times the unit capacitor, so the off cells hold the fixed capacitance. The MOS part
  falls at slow while cap_cmim rises, which keeps the band edges within 1.5% over the corners.
- **rf-mode MOS devices as fixed capacitors had a Q of 1 to 9 at 4 GHz.** The rf model's bulk and
  well resistance loaded the tank, and the slow corner did not oscillate. They were dropped.
- **Floating switch nodes made the band frequencies depend on history.** Charge injected at turn-off
  left the node at -0.3 to -0.5 V for microseconds. One PMOS pull-up to vdd a bit and side now holds
  it, at about 15% of the tank Q at band 0.
- **The frequency dragged for 10 ns after every code change.** The 0.5 µm mirror gate had a 3.5 ns
  time constant. L = 0.26 µm brought it near 1 ns.
- **No true half-size unit was possible on the rf card.** Its smallest capacitor is the fine unit
  itself, so half and prop were one device on one side of the tank, giving 0.46 to 0.56 LSB. On the
  plain card the half-size unit is the fine cell with a 0.22 µm gate on both sides (0.49 LSB at
  typical in the dco bench).
- **The overlap at slow was too thin.** At slow the band step rises 20% and the fine range falls
  14%. The band step was lowered to about 6.5 MHz at typical, which leaves 39.1% at slow. A carry
  DNL remains at bit 3, about 20% less than the neighbouring steps.
- **The frequency follows amplitude and bias for nanoseconds after each band change.** The dco bench
  waits a settling time set per bit and direction, up to 7 ns when bit 4 turns off.
- **rf-mode capacitors cost four times a plain device.** rfmode=1 turns on the model's
  non-quasi-static mode, about 120 µs a step against 27 to 30 µs. The 130 fine, half and prop
  capacitors were most of the dco's cost, in its bench (21 CPU minutes a corner) and in the whole
  loop (192 CPU minutes a simulated µs). The fine array now uses the plain card. Its unit is sized
  on that card for the same step, W 0.15 µm and L 0.35 µm (0.45 fF a side at the tank's swing,
  against 0.45 fF for the minimum rf device), and the dco bench takes 9 CPU minutes a corner.
- **The bias core's noise reached the DCO tail 48 times over.** The 1:48 mirror gate was
  unfiltered, which gave 1.13 nA/√Hz at 1 MHz and an estimated -87 dBc/Hz and 1.43 ps at typical.
  The gate is now fed through 25 kΩ of rppd into a 44 pF NMOS capacitor, with a timer that shorts
  the resistor for 1.2 to 1.7 µs after en so that start-up stays short (doc/dco.md).
- **Resistor stand-ins for the bias hid the slow corner.** The dco bench fed the tail from
  resistors, which left the tail current 17% low at slow and the band edges 38 to 50 MHz high. The
  bench now holds the bias block.
- **ngspice refuses .noise under KLU, and `reset` reads `.options` again.** The dco bench sets KLU
  by `option klu` in its control block before the first analysis, and `option sparse` with a reset
  before the noise run.
- **Whole c2c cells cost a quarter of the dco bench's CPU time.** The bench keeps only their tail
  devices on vbn, which is all the bias sees of them.
- The note above on the frequency dragging after a code change no longer holds: the filtered gate
  does not follow the tail, and the model bench reads a first-order settling of 4 to 42 ps.

## Detector, divider, reference buffer and bias

- **bbpd stuck at half swing.** When fdiv switched inside the latch's sampling window, the input
  pair swapped and the half-discharged side lost its path to ground, so one output stayed at
  0.52 V for the whole cycle. A ck-driven NMOS switch between the input-pair drains now gives both
  sides a path, and the latch always regenerates to full swing.
- **bbpd timing offset of -65 to -75 ps.** With raw inputs the latch samples well after the clk_ref
  crossing. Two inverters on each input and a trimmed tail bring the offset within 0.7 ps at
  typical, slow and fast.
- **bbpd hysteresis of 4 ps.** The latch outputs drove the top of the NAND stacks, so their load
  depended on the held state. They now drive the bottom of the stacks (0.5 ps).
- **bbpd offset moved to -8.7 ps (-12.7 ps at slow) with fdiv edges as fast as tspc16's.** The
  decision follows the falling input. The first inverter now has equal widths (a low threshold) and
  the tail is 2 µm. The -4.5 ps left at slow and cold is listed, not mended.
- **In the whole transistor loop the detector held the phase error at -10.4 ps.** The loop locked
  and held in the tracking gear, but its limit cycle of ±0.6 ps sat around -10.4 ps, outside the
  ±10 ps of the locked figure. tb/bbpd.sp drives the detector from stand-in inverters with ideal
  ramps, where it read -0.06 ps. Between the real reference buffer and tspc16 (make offset) it read
  -10.27 ps, so that bench stands in for the loop when trimming. Doubling the second data
  inverters moved it further negative, a first inverter with twice the PMOS (a high threshold)
  moved it to -3.52 ps, and the tail at 1.6 µm to -2.07 ps, which was kept.
- **tspc16 duty of 48.7%.** In the last stage the output rise went through two gates and the fall
  through one. The rise path was upsized and the fall stack shrunk (50.0% at typical).
- **tspc16 edges of 92 ps.** The output inverters were too small for the bbpd and counter load. They
  are now 6 µm and 3 µm, with the transmission gate sized to balance the out and outb crossing.
- **refbuf edges of 78 ps.** The 300 ps input edge limits the first stage's gain. The first and
  second stages were upsized to a fanout under 3.
- **The bias start-up device stayed on.** The sense pull-up was too strong for a short sense
  device, leaving the sense node at 0.85 V. A long weak pull-up and a long-channel sense device
  copied from the core NMOS fixed it.
- **The bias took 100 ns to start from en, so the DCO of the closed-loop run never started.** The
  kick device pulled the PMOS gates toward the NMOS gate line, which rises with the core itself.
  It now pulls them to vss, and the core settles 27 to 52 ns after en at every corner and crossing,
  at the cost of an idco overshoot of up to 200 µA at fast.
- **The detector offset deck's enable buffer had its ports swapped.** The buffer's output sat on
  the source and its input on en, so en floated. At fast the operating point failed, and with a
  shunt on every node it found the bias off and fdiv running at 4.25 ns. The buffer now drives en.
  The -1.96 ps of `make offset` at typical was measured with en floating; the model bench reads
  -2.16 ps with it driven.
- **The bbpd deck's power window ran past its last transient** (48.5 against 48 ns). ngspice
  measured the part there was, and signoff rejects such a window, so the last run is 48.5 ns long.
- **tb/run.sh built corner headers without the MOShv, HBT and DIO libraries.** The block decks now
  run as benches of bench/outside.toml under `signoff sim`, which writes the headers.

## CML path

- **div2 did not divide at slow with a 0.5 V, 0.35 V peak tank.** With 0.13 µm clock devices both
  sides of the clock pair were nearly off at the crossing, so the loads erased the held state. The
  clock pair is now 48 µm by 0.3 µm, whose lower threshold keeps current flowing through the
  crossing.
- **A mirror-load converter gave 41.5% duty.** The mirror output swings between the tail node and
  vdd, so the following inverter switches near the bottom of that swing. Two mirror pairs with a
  latch or skewed inverters still gave 46 to 53% over the corners, and a symmetrical OTA was slow
  (about 200 ps and 60 ps edges at slow). c2c now AC-couples a resistor-loaded pair into inverters
  held at their own threshold by rhigh feedback, which holds 49.3 to 50.8% at every corner.
- **A replica-biased slicing inverter gave 38 to 45% duty at slow.** Driven with only ±0.2 V, the
  inverter's rise and fall delays differ. The feedback resistor replaced the replica, because it
  corrects the stage's own output duty.
- **c2c delay misses the plan's 80 ps budget (215 ps at typical, about 275 ps at slow).** Four
  stages, about 60 ps of it in the weak coupled inverter, and 150 µA in the input stage saved only
  14 ps. Not fixed: the delay adds a fixed phase offset inside the loop, and no row bounds it.
- **Duty under mismatch had little margin.** Its σ of about 0.9% is shared by the coupled and
  restoring inverters and obuf. The weak cross-coupled pair in c2c brought the worst of 30 samples
  from 53.1% to 52.5%.
- **The first fmax sweep also required the converter outputs to repeat exactly.** The converter's
  coupling was still settling in the short sweep window, so that check failed for reasons apart
  from division. The sweep judges the div2 outputs alone.
- **Duty under mismatch reached 53.9% at slow.** Sampling one group of devices at a time showed
  the converter's inverters (0.74%) and obuf (0.57%) as the spread, and the converter's input
  pair at only 0.05%. Longer NMOS in the converter's inverters (2 µm by 0.26 µm) bring σ to 0.69%
  at typical and 0.96% at slow. obuf keeps its share.
- **The operating point failed in about one mismatch sample of 60** once the bias block and
  tspc16 were in the benches. The decks now set a 1 GΩ shunt on every node and KLU, give the
  converter's slicing nodes a mid-supply hint, and load idco with the DCO's reference diode alone.
- **The converter's edges into the real tspc16 are 61 ps at typical and 71 ps at slow**, against
  the interface table's 40 ps. tspc16 still counts every period at 4.4 GHz at every corner. A
  driver twice as wide gave 57/53 ps at slow for 64 µW more, and the present converter gives
  60/46 ps at typical and 70/65 ps at slow. Not mended: listed on signoff/pending with the three
  attempts.
- **The div2 bench's hold point failed at slow_cold.** With the clock parked, the converter's
  output rests at its own threshold, and tspc16's first stage, which feeds its output back as
  data, closes an inverting loop of high gain for which Newton found no DC point at ss and -40 °C.
  The hold point now holds tspc16 in reset, since no DC path joins it to div2 or the bias. There
  the bias starts and both latches hold, and with tspc16 running the sweep divides up to 5.5 GHz.
- **tspc16 read 15 converter edges a period at fast_hot.** The deck counted ck edges with a meas
  whose td was the fdiv edge, and ngspice skips a crossing in the time step that holds td. At
  fast_hot fdiv rises 0.75 ps before a ck edge, because clock-to-out is about one ck period there.
  Every ck cycle was full swing. The deck now lists the crossings from the start of the run and
  sorts them into periods.
- **Duty at slow_cold was 48.55%, with σ 1.7% under mismatch.** At ss, -40 °C and 1.14 V the
  converter's self-biased slicing inverter barely amplified (0.24 to 0.75 V out). The
  single-ended node kept an even-order distortion that the differential crossing cancels, and a
  slow slope turned the restoring inverter's mismatch into time. A larger input stage alone moved
  the centre up about 0.8 points at typical and slow. Fixed: a 4 µm pair at 150 µA with
  3.35 kΩ loads, a 4 µm slicer with 20 kΩ feedback, and the restoring PMOS at 0.2 µm, whose halo
  makes it stronger at -40 °C and cancels the cold corner's lower duty (doc/crossings.md).

- **The extracted latch i swings about 20 mV less than latch q.** Its outputs carry 24.9 and
  25.9 fF against 21.1 and 22.2 fF on latch q, because the data buses run qp, ip, in, qn and the
  output verticals of ip and in couple to more neighbours. At slow it read 284.7 mV at 4.0 GHz
  and 242.5 mV at 4.9 GHz against 324 and 301 mV on the schematic, and 280.5 and 234.4 mV
  against 321 and 296 mV with the present converter (CI run of commit c15a76e). Row div2_swing_op holds the
  weaker latch at 4.0 GHz, and it is met at every corner. No redraw was made, because the tank's
  low common mode at slow (0.495 V) is the larger cause and moves with the DCO's operating point.
- **The div2 bench first stopped when the divider did not divide under the tank.** With the
  load_half fault every row then read "not measured" instead of a missed figure. The bench now
  reports a divider that does not divide through fmax_ghz and the swing figures, and stops only
  when a simulation or a measurement fails.

## Logic and cosimulation

- **An 80-bit output port of ctrl_cosim hung ngspice or gave wrong bits.** The Icarus shim of
  d_cosim keeps one 32-bit value a port: 33 bits hung the run and 40 bits came out wrong. The
  wrapper now gives three ports of 32, 32 and 16 bits in the same order.
- **d_cosim's outputs never reached the deck in a 1 ns test.** The model delays its outputs by
  1 ns unless its `delay` is set, so nothing arrived within the run. Every deck sets `delay=1e-12`.
- **The first fdiv count window read 2043 of 2048 and caused a false band step at the timeout.** A
  reset synchroniser in the fdiv domain lost the first two edges, and the synchroniser lag was not
  matched when fdiv started at the window restart. The counter is now reset directly from rst_n,
  and the first snapshot is taken four cycles after a restart.
- **A lock threshold of W/4 was never met.** With two cycles of latency the noiseless limit cycle
  is about 12 cycles long with two sign changes, about W/6. The default threshold is W/8.
- **The tracking gear never declared lock in the closed loop on stand-ins.** With the half-LSB code
  and a 1/64 LSB integral step, the noiseless limit cycle in tracking is about 64 cycles long, so a
  32-cycle window rarely held the 4 sign changes that one threshold asked of both gears. The
  tracking gear has its own threshold (register 0xF, 2 by default, 1 in the 32-cycle windows of the
  transistor run).
- **Four extra 50 ps cycles after the go write moved the code 1 LSB off its preset.** They ran the
  filter on decisions taken before the first reference edge. The wrapper now hands the clock to
  clk_ref one edge after the last write.
- **ctrl_tb's own model missed reference edges.** An fdiv crossing within 1 fs of the next
  reference edge held the model's process past that edge, so a 2048-cycle count read 2046 and
  lock dropped in the drift case, which was listed as a ctrl miss. The fdiv edges are now
  scheduled, and the bench checks its edge count against its cycles.
- **The band search kept a bit only on a count above 512**, which ended one band fast and cost a
  band step. It now keeps the bit at 512 or more.
- **A gear shift and lock that waited for no count window locked falsely on a reference outside
  every band**, then lost lock at the first count, over and over. tb/logic_tb.sv caught it and
  ctrl_tb's simple model did not. The first count window after an entry is now 512 cycles.
- **A band beyond the fine range stepped only at the acquisition timeout.** In a preset start 5.3
  MHz fast at the top clamp (model, hand-written parameters), the loop slips a reference cycle
  about every 390 cycles, and each slip pulled the integrator off the clamp after 56 to 62 cycles.
  The clamp count cleared whenever the integrator left the clamp, so it never reached 128, and
  seven of eight start errors from -4 to 3 ns locked after 5690 to 5903 cycles. The count now
  holds off the clamp and clears only on a passing lock window, at the other clamp, at a band step
  or at an entry. The same starts lock after 2015 to 4299 cycles.

## Loop bench

- **The stand-in oscillator's phase node made the operating point singular.** The node had no DC
  path. It now has a 1 TΩ resistor and is held at 0 through the operating point by `.ic`.
- **With the transistor reference buffer, the loop walked 23 LSB away from its preset.** The
  buffer's coupling node settles with a 100 ns time constant, so the clk_ref period started 63 ps
  short and the edges drifted by several hundred ps over the first microsecond. The closed-loop
  runs now preset that node to its steady state for a 50% square.
- **The lock-point sweep read band steps of 0.5 to 10 MHz.** A band line carries up to 10 pF of
  switch gates, and through a buf_2's 1.4 kΩ it had not settled in a 2.5 ns dwell. The band lines
  are driven through the 160 Ω of sg13g2_buf_16, and every sweep point dwells 6 ns and is measured
  over its last 2 ns.
- **The whole transistor loop cost 192 CPU minutes per simulated µs at typical.** This was the
  loop bench's timed 50 ns run, with 323 PSP devices and 128 MIM capacitors at 50 steps a DCO
  cycle, against the plan's estimate of about 30 minutes a µs. The fine units' rf card held the
  step near 1.4 ps. With the fine array on the plain card the step stays at its 5 ps maximum, and
  the timed run reads 44 CPU minutes a µs (36 to 39 over the closed-loop run), with trtol 3 and
  only the read signals saved. The loop bench is back in sign-off.
- **The whole transistor run at typical started far from its preset and had not locked after 55
  reference cycles.** Its operating point was taken before ctrl's outputs reached the code lines,
  so the DCO started in band 0 at 4.27 GHz. The code lines are now held at the preset through the
  operating point.
- **The closed-loop run stopped and restarted the bias.** The cosimulation wrapper waited for
  clk_ref to fall before its register writes, and clk_ref starts high, so ctrl held every enable
  low in reset for 2.7 ns. The bias stopped and took 20 ns to restart, fdiv gave its first edge at
  27.5 ns, and the DCO came back about 7 MHz fast. The start error read from the timed run paired
  the first reference edge with an fdiv edge 21 ns away, and the loop slewed with early high for
  40 cycles. The writes now start at reset release on a 2 ps clock, so the enables stay high, and
  the timed run fails unless fdiv runs within 1% of the reference period from the first reference
  edge on (measure.start_error).
- **The first fit of the stand-in law gave negative half and prop units.** One least-squares
  fit over the lock band and its neighbours put the coarse bank's uneven steps (6.1 and 6.9 MHz
  either side of band 37) into the half and prop terms, which rest on one point each. Those terms
  now come from the lock band alone, and the band step from the neighbours.
- **Unit steps read from 2 ns windows scattered by about 0.2 MHz.** Straight-line crossings at a
  5 ps step were too coarse for steps of about 130 kHz, and scattered the tank's periods by 55 kHz
  a cycle. Cubic crossings read within about 10 to 22 kHz.
- **The stand-in law in one B source cost a third of the closed loop's CPU time.** ngspice
  differentiated the whole power for each of its 70 line voltages. The code sum now sits on its
  own node (24.5 to 16.1 s for 50 ns).
- **The c2c stand-in gave 6 ps edges into obuf.** Its gain is now set from the measured c2c edge.
- **The ten-cycle bench's first count read 31 tank cycles.** fdiv lagged its tank edge by 21 ps
  less than a whole tank period, and the first fdiv edge after start-up came 23 ps late, across a
  tank edge. Each count window is now moved back by the mean lag and half a tank period.
- **Delaying the converter's sine to place an offset sweep moved tspc16's count by three cycles.**
  The sweeps move the reference instead.
- **A reference that waits at its start moves clk_ref.** The buffer's coupling node drifts while
  the source waits (about 13 mV and 3 ps a ns at fast), so a sweep that waited 13.6 ns read errors
  170 ps off its plan. The model bench's sweeps copy the probe's square from the same point of its
  cycle, and the cycles bench moves its preset by the drift measured in the probe.
- **The first decision after the start is not to be trusted.** At fast it went early at +5.7 ps,
  so only the planned decisions are kept.
- **At fast an offset sweep from late to early stood still.** It now runs from early to late.
- **The settle bench's closed loop spent half its CPU time on the stand-ins' carriers** through c2c
  and obuf, which no loop signal reads. The stand-ins now hold still there (behav_carrier=0).
- **The dco bench stays near 15.4 to 16.9 CPU minutes a corner.** Its range run is 90% of that,
  and its 260 ns are windows and waits that the measured settling needs, with margins of 0.06 to
  0.13 ns at slow. Shorter starts, unit holds and sensitivity runs each moved a figure
  (doc/dco.md). Open.
- **The model bench's pushing read six times the dco bench's.** Its push deck stepped the DCO
  and the bias alone, with div2 on the corner's supply, and read about -115 MHz/V at typical
  against about -20 MHz/V. div2's clock pair is DC-coupled to the tank, whose common mode follows
  the DCO's supply, so with div2's own supply held the step changed the load that div2 puts on the
  tank (-113.3 MHz/V with div2 held and -20.3 MHz/V with it stepping, band 31, in a run outside
  the project at commit dd9e392). The analog blocks share one supply pin, so the deck now steps the
  whole core and the code lines' high level together.
- **The whole-supply push deck found no operating point at 1.14 V.** With every block at 1.14 V
  and tspc16 running from the start, gmin and source stepping failed at typical and ngspice's
  transient operating point had not ended after 5 CPU minutes. The deck now holds tspc16 in reset
  through the operating point and releases it through a kit buffer, as the detector decks do.
- **The model bench's settling fit failed at slow.** A fine step over within two cycles fitted a
  5 ps tail on cycle noise, and its extrapolation back to the switch gave 2170 s. The tail's share
  is now held between 0 and the whole step.
- **The tracking bandwidth moves with the half and prop units' measured size.** Two typical runs
  that read half at 0.551 and 0.517 LSB gave bw_trk of 9.11 and 10.14 MHz, because σ in tracking
  is the limit cycle alone while the noise sources wait for the budget. Open, with the
  bandwidth rows on signoff/pending.
- **A 16-cycle lock window declared lock during the tracking pull-in.** To shorten the loop and
  settle benches, a run wrote a 16-cycle window (threshold 2) with a 50 ps start error. The gear
  shift came at cycle 50 at typical, lock one window later, and the run stopped while the
  tracking gear was still pulling the phase in at 1/64 LSB a cycle: the error over the last 32
  cycles reached 11.78 ps at typical and 10.83 ps at slow, over the ±10 ps of settle.locked. The
  benches keep the 32-cycle window, which leaves 33 cycles of tracking before lock, and only the
  start error was halved.
- **The loop's CPU goal was never judged.** The [[goal]] named loop.cpu_min_total, a figure that
  the bench prints but no row holds, and the goals check bounds only the figures of rows. While
  its pending row stood, the error hid under it. When the figure met the goal and the row was
  dropped, CI failed on "this run measured no figure loop.cpu_min_total". A stretch row
  (loop_cpu) now holds the figure and the goal bounds spec.loop_cpu.
- **The loop's CPU goal failed CI on another machine.** On a machine of the same kind the loop ran
  at about 62 CPU minutes a simulated µs, and the goal of 45 CPU minutes on spec.loop_cpu read
  68.86, so `signoff run` ended SIGNOFF FAIL although every bench had run. A bound in CPU minutes
  depends on the machine. The goal and its stretch row were dropped, and rows loop_points and
  loop_cycles hold the closed loop's accepted time points and simulated reference cycles.

- **With the present converter the detector decks found no operating point at fast.** In the
  decks of bench/bbpd_offset.py (the model and cycles benches), tspc16 runs from the start, and
  the converter's slicing inverters sit at their own threshold at DC; at ff, 1.26 V Newton found
  no point (CI run of commit 9b287a9). A hint at mid-supply on the slicing nodes mended the first
  deck but not the next, whose reference buffer starts from a preset (CI run of commit 7b7b56f).
  The decks now hold tspc16 in reset through the operating point and release it 0.23 ns later
  through a kit buffer, as the div2 and duty decks do, and keep the hint.
- **The loop bench's start check failed with the present converter.** The first divider period
  of the 50 ns timing run read 7.794 ns against 7.998 ns for the rest, over the check's 1% (CI run
  of commit 9b287a9). tspc16 leaves reset 20 ps after the start, while the converter's output is
  still moving from its operating point to a rail, and that move was counted as a ck edge: the
  first period held 16 ck edges, and its first ck cycle, from that move to the first clocked
  edge, lasted 380 ps against 500 ps (read from the tank, ck and fdiv crossings of a rerun of the
  deck). The check now leaves out the first period, and every later period must still be within
  1%.

- **Charge kicks at a fixed spacing left part of the cycle unsampled.** The budget's ISF deck first
  kicked the tank every 2 ns with offsets of 250 ps/24, and at typical the kicks covered only 2.1
  to 5.6 rad, because the offsets and the drift against the real 250.5 ps period cancelled. A
  spacing of 1 ns plus a golden fraction of a nominal 250 ps left a 1.11 rad gap at slow, where
  the spread check stopped the bench. The spacing is now 4.618 periods measured in the tail run,
  so each kick lands a golden fraction of a cycle after the last.
- **Flicker averaged as a mean of squares overstated the core's flicker corner.** Squaring each
  bias point's ISF-weighted flicker injection before averaging gave the pairs a 1/f coefficient
  22 times too large (flicker corner near 21 MHz). A flicker current is quasi-static over a cycle,
  so the budget averages the weighted injection over the cycle first and squares the mean.
- **Static .noise cannot give the dividers' jitter.** .noise of div2, c2c and obuf at their
  balanced switching points, referred by each stage's output slope, gave 0.12 to 0.78 ps an edge,
  and referred to the input through the static gain from the tank gave 0.0002 to 7.5 ps. At the
  balanced point a latch's clock-to-output gain vanishes by symmetry, and static gains are not
  those of a switching edge, so neither figure means anything. The dividers' and c2c's source of
  the plan's budget is not built (signoff/pending, budget_dividers).
- **Without decoupling the IP's supply pin rang at the tank's frequency.** With only the bench's
  1 nH and 0.5 Ω lead, an AC analysis of the whole IP put the pin's impedance peak at 25.7 Ω at
  5.0 GHz (24.5 Ω at 4 GHz), the spur bench's probe read the DCO 5.4 MHz (20 LSB) fast at the
  lock code, and the pin rippled 126.6 mV peak to peak (scratch tree at typical). analog/core.sp
  now carries 448 pF of MOS capacitance, most of it behind 1.6 Ω of rsil, and the ripple is 4.2 mV.
- **The spur bench's lock-point sweep of one band missed at slow_cold and fast_wcs.** Sweeping the
  guessed band alone raised "outside the fine range"; the bench now repeats the sweep with the
  neighbouring bands. Its retrim on the supply lead was first bounded at 8 LSB, which slow_cold
  exceeded (9.7 LSB, where the band's LSB reads 0.169 MHz), and the bound is now 16 LSB.
- **A larger coarse unit cost the band overlap.** The first sizing of the new operating point
  (34 fF unit with an 80 µm switch, PMOS pair 240 µm, NMOS pair 270 µm) read 25.8% overlap at
  typical and 19.8% at slow, under the row's 30%, because band steps of 8.4 to 10.6 MHz were too
  large for a fine span of 11 to 20 MHz, and its waits left -0.34 to -0.40 ns of settling margin.
  The unit went back to 28 fF with a 72 µm switch.
- **A wider PMOS pair lost the top of the range at fast_hot.** With 280 µm of PMOS the three
  corners were met, but fast_hot's highest frequency read 4.0893 GHz (under 4.10) with its
  3.74 mA tail and the pair's larger gate, and slow_cold's overlap fell to 6.5%. The pair is
  270 µm.
- **A 3.8 pF common-source capacitor put the transistor loop 64% off the model.** With it the
  DCO started from the operating point 40 MHz low in its second nanosecond, and the charge that
  the tail node's move from its resting to its oscillating level coupled into the mirror gate,
  behind the 16 µs filter, held the loop deck's DCO 1.44 MHz under the model's table at the same
  code (preset_error_mhz -1.437). The gear shift came at cycle 98 against the model's 66, and
  step_err_pct read 63.97 (loop bench at typical). With 0.94 pF the preset error is +0.49 MHz and
  step_err_pct 10.23%; the smaller capacitor costs 3 to 7 dB of tail noise through a larger
  kitail, which is not explained yet.
- **A 1.5 MΩ filter resistor left the tail off after the first wait.** The tail current was
  still 0.38% (typical) and 0.67% (slow) off at 2 µs, so the resistor was halved to 0.82 MΩ. A
  weaker pull-down on the mirror gate (0.5 by 2 µm) made the offset larger (1.0% at slow) and
  was not kept.
- **The cycles bench stopped at every corner in CI with the new DCO.** At typical and slow the
  lock-point sweep of the guessed band alone missed 4.0 GHz (3.997 and 3.993 GHz at its ends),
  and at fast the start run at the sweep's code read 8.37 LSB off 4.0 GHz, over the bench's
  3 LSB (CI run of commit e672837). The mirror gate behind the 16 µs filter keeps the charge that
  the tail device's gate-drain capacitance couples in at each move of the tail node, so a code
  reached through a sweep of bands reads differently from a run started at it. The bench now
  repeats a failed one-band sweep with the neighbouring bands, as the spur bench does, and
  repeats its start run at a code retrimmed from the last, up to three times, until it lies
  within 3 LSB. The DCO's own mend is listed (dco_gate_memory).
- **The spur bench stopped at fast in the same CI run.** Its one probe on the supply lead read
  the DCO 2.97 MHz off 4.0 GHz, 17.2 LSB by the lock-point sweep's slope (0.173 MHz a LSB against
  the bench dco's 0.309), over the bench's 16 LSB. The sweep's slope carries the mirror gate's
  drift between its points (dco_gate_memory). The probe is now repeated at a code retrimmed by
  the slope of the last two probes, up to three times; at fast it read 2.97, -2.42 and then
  0.08 MHz.
- **Shared pull-ups cost the small bits their step at slow and cold.** Bits 0 to 3 each had one
  2 µm pull-up a side, so bit 0 carried eight times the pull-up conductance a unit that bit 3
  did. Its pull-up (about 1.2 kΩ) sat close to the switch node's reactance (1.18 kΩ) and left
  about 17 fF in the off cell instead of 15 fF, so bit 0 stepped 7.96 MHz at slow_cold against
  9.30 MHz a unit for bits 3 to 5, and bands 31 and 32 overlapped by 7.81% (dco bench of
  bench/outside.toml, commit e672837). Every bit is now the unit cell with m=2^b on its
  capacitor, switch and pull-up (0.25 by 0.13 µm), and a netlist of separate cells reads the
  same range and steps at slow_cold (bench dco_cells). With the unit pull-ups a low bit recovers
  as slowly as bit 3 did after it turns off, and the range run's shorter waits for bits 0 to 2
  read 30.4% at slow until they were raised to 4.4 ns.
- **The fine unit had too little gate drive at slow and cold.** With its gate on the code line
  and source and drain on the tank at 0.7 to 0.9 V, an on unit had about 0.43 V of gate drive,
  near threshold at slow_cold, and the fine LSB spread from 214 kHz (slow_cold) to 371 kHz
  (fast_hot). The unit now has its gate on the tank and the code on source and drain, two copies
  of a 0.15 by 0.195 µm device, with the half and prop units one copy each. It is large while its
  line is low, so ctrl drives each line as the complement of its bit. The LSB now spans 211 to
  309 kHz over the seven points.
- **A larger mirror-gate filter delayed the DCO's start at the bcs crossings.** A 77 pF, 0.2 MΩ
  filter cut the gate's step for a 0.14 V move of the tail node from 1.10 to 0.31 mV, but the
  fast-start timer's rhigh runs short at bcs and releases the bypass 0.83 µs after en, which left
  the gate 5.6 mV short of the diode at slow_bcs. The filter is back at 19 pF and 0.82 MΩ until
  the timer is lengthened with it (dco_gate_memory).
- **The mirror gate's pull-down leaked across the filter resistor at fast_hot.** The 4 µm NMOS that
  held ng at vss while en was low leaked 11 nA at fast_hot, 9.3 mV across the 0.82 MΩ resistor,
  so the tail current sat 5.7% high 2 µs after en and needed 19.6 µs to come within 1% (start-up
  runs outside the project at commit dd9e392, bias and DCO with the tail held). The three corners
  had not shown it. The pull-down is gone, and the bypass switch closes while en is low, so the
  gate follows idco to vss through it. What remains is the tail device's own gate current, at
  most 1.4 nA (fast_hot).
- **The rhigh timer's release spread threefold over the seven points.** rhigh's process spread and
  its -2300 ppm/K released the bypass at 0.84 µs at fast_hot and slow_bcs and at 2.48 µs at
  slow_cold and fast_wcs, so no length served the 77 pF filter at the hot bcs crossings without
  holding the cold ones far longer. The timer is now 0.78 MΩ of rppd into 4 pF and releases at
  1.93 to 2.94 µs, at least 1.6 times the time the tail takes to come within 0.1% of the diode's
  current at every point (1.4 times with idco scaled down to 80 µA).
- **The cycles and spur benches stopped at typical with the new DCO.** Their lock-point sweep,
  short and across bands, read a 0.58 MHz fine LSB and placed band 32, whose start runs then read
  -9.3 and -5.1 MHz, so the retrimmed code left the fine range (CI run of commit 8321cb3). A code
  retrimmed past either end now carries into the next band with the measured slope, and both
  benches allow one more start run; at typical both then started in band 31, within 0.1 MHz.
- **The noise budget's kick run stopped at fast on a rounding.** The deck wrote its stop time to
  six figures, which fell 1.2 ppm short of the time that the script then required, beyond its
  1 ppm allowance. The stop is now written to twelve figures.
- **The dco bench stopped at slow_cold in its noise run's operating point.** With the tank and the
  tail held, neither dynamic nor true gmin stepping converges there, and ngspice falls back on
  source stepping, as two of the transients' operating points at slow_cold also did (the ip pushing
  run at 1.26 V and the sensitivity run with the tail step). In a plain operating point (the noise
  run's and the mirror sweep's) ngspice scales a piecewise-linear source only if it has a dc value.
  The three supplies had none, so they stayed at vdd while everything else was ramped from zero,
  source stepping failed, and the transient operating point after it ended on NaN at every node. The
  node that ngspice named (xbiasen.net1) is only the first of its list. The supplies now carry a dc
  value equal to their waveform's start, which no transient reads. The held circuit then converges
  by source stepping at slow_cold, and at the other six points the noise spectrum and the mirror
  curve of an operating-point copy of the deck are the same to the last digit with and without the
  dc values.
- **A mixed current law for the DCO's tail failed CI.** idco comes from the constant-gm core
  alone, in proportion to 1/(µR²) with R mostly rsil, so it is 1.48 times typical at slow_bcs
  (ss, 125 °C, bcs resistors), where the tail carries 3.36 mA and sits 64 mV under the mirror's
  edge of saturation. The resistor corner alone moves it 1.55 times between slow and slow_bcs. We
  mixed ten fingers of that current with twice the current of a threshold-referenced loop on
  rppd (xm1's gate-source voltage across 20.5 kΩ, 1/R and falling with temperature), which gave
  65.5 to 112.3 µA over the seven points with 0.14 to 0.25% of supply movement. Short runs of the
  DCO at a fixed code had shown the tail in saturation at slow_bcs up to about 115 µA and the
  slow_cold bands keeping 30% of overlap up to about 77 µA (28.4% at 82.6 µA). The dco bench then
  met its rows at all four crossings with tail margins of 0.036 to 0.288 V (commit d56c2f3), and
  the loop at typical locked with model_agreement 7.1%. On the way, a 0.15 pF compensation
  capacitor rang at 80 MHz, the loop's start trickle alone took 1.07 µs at slow_cold, and a kick
  with a 0.15 by 10 µm sense pull-up left the div2 bench's operating point unsolved at slow_cold.
  The CI run of commit 7dca1b5 failed on two counts. The lower idco at slow (76.9 µA against
  96.5 µA) lowered the tank's amplitude, and duty_mismatch_slow read 53.21% at sample 19. The
  loop's self-feed, a positive path, left the operating point of the whole-core decks at fast
  unsolved (model, cycles, settle and spur), while the constant-gm bias in the same deck solves by
  dynamic gmin stepping. The bias block is back at the constant-gm law, and the tail at slow_bcs
  stays listed (crossing_dco_tail_bcs).
