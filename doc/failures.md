# Design failures

Each failure met while building doglock, with its cause and the fix that was kept.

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

## Loop bench

- **The stand-in oscillator's phase node made the operating point singular.** The node had no DC
  path. It now has a 1 TΩ resistor and is held at 0 through the operating point by `.ic`.
