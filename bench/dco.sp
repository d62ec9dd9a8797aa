DCO bench: all 64 coarse bands at both fine-code ends in one transient, fed by the bias block, with the div2 load

.include analog/dco.sp
.include analog/coil.sp
.include analog/div2.sp
.include analog/bias.sp
.include sg13g2_stdcell.spice
.options method=trap
.option trtol=3
.csparam vddc={vdd}

* SUPPLIES
* Piecewise-linear so that the pushing runs can step them, flat at the corner's vdd otherwise.
* The code lines' high level is the logic supply too, written into their drivers' waveforms.
* The transients and their operating points read the waveforms, and the noise run and the
* mirror sweep read the dc values. ngspice's source stepping scales a piecewise-linear source
* without a dc value only in a transient's operating point, and at slow_cold the held circuit's
* operating point is reached by source stepping alone.
vdco vdd_dco 0 dc {vdd} pwl(0 {vdd} 1 {vdd})       $ the DCO alone, for its current
vsup vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})           $ bias and dividers
vlogic vdd_logic 0 dc {vdd} pwl(0 {vdd} 1 {vdd})   $ enable buffers and code drivers

* BIAS
xbiasen bias_en vdd_logic vdd_logic 0 sg13g2_buf_1
xdcoen dco_en vdd_logic vdd_logic 0 sg13g2_buf_1
xbias vbn idcob bias_en vdd 0 bias
vidco idcob idco 0                                 $ reads idco for the mirror's design current
cwvbn vbn 0 10f                                    $ wire estimate: bias line to three tails, 100 um
cwidco idco 0 5f                                   $ wire estimate: bias to dco tail mirror, 50 um
* Both c2c cells load vbn through their tail devices alone, drains at vdd. The whole cells cost a
* quarter of the bench's CPU time and would load only the divider's outputs here.
xc2cqtail vdd vbn 0 0 sg13_lv_nmos w=7.5u l=0.5u
xc2citail vdd vbn 0 0 sg13_lv_nmos w=7.5u l=0.5u

* TAIL STEP
* vstep sits near the idco voltage, so the 1 Mohm draws under 0.1 uA in the main run. The two
* sensitivity runs put it at 0.4 V and at vdd, a step of about 0.8% of idco.
vstep step 0 0.4
xrstep step idco 0 rhigh w=0.5u l=340u b=0

* OSCILLATOR AND ITS LOADS
xdco tp tn band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47
+ fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63
+ half prop idco dco_en vdd_dco 0 dco
xcoil tp tn 0 coil
xdiv2 tp tn ip in qp qn vbn vdd 0 div2
ctp tp 0 6f                                        $ wire estimate: tank to div2 clock pair, 60 um of M5
ctn tn 0 6f                                        $ wire estimate: tank to div2 clock pair, 60 um of M5
cip ip 0 5f                                        $ c2c input gate (3 fF) and 20 um of wire
cin in 0 5f                                        $ c2c input gate (3 fF) and 20 um of wire
cqp qp 0 5f                                        $ c2c input gate (3 fF) and 20 um of wire
cqn qn 0 5f                                        $ c2c input gate (3 fF) and 20 um of wire

* NOISE HOLDS
* Open in the transients. The noise run closes them, holding the tank nodes and the tail at the
* tail's mean voltage, so the pairs carry no current and vtailhold takes the mirror's output.
* The mirror's output curve is then swept with the tank nodes at 0 V, where both NMOS of the pair
* stay off whatever the tail voltage.
* ngspice's noise analysis needs an input source with an AC value, hence vnoisein.
rholdp tp pairhold 1e12
rholdn tn pairhold 1e12
rholdt xdco.tail tailhold 1e12
vpairhold pairhold 0 0
vtailhold tailhold 0 0
hsense sense 0 vtailhold 1
vnoisein noisein 0 dc 0 ac 1
rnoisein noisein 0 1k

* CODE LINES
* Each band line carries up to 13 pF of switch gates, so the logic drives it with an
* sg13g2_buf_16 (100 ohm). The fine, half and prop lines see 1 fF and take an sg13g2_buf_1
* (2 kohm). The control section below writes the piecewise-linear codes. The fine lines come
* in two groups of 32, so that the pushing runs can hold half the array high.
vb0 db0 0 pwl(0 0 1 0)
vb1 db1 0 pwl(0 0 1 0)
vb2 db2 0 pwl(0 0 1 0)
vb3 db3 0 pwl(0 0 1 0)
vb4 db4 0 pwl(0 0 1 0)
vb5 db5 0 pwl(0 0 1 0)
rb0 db0 band0 100
rb1 db1 band1 100
rb2 db2 band2 100
rb3 db3 band3 100
rb4 db4 band4 100
rb5 db5 band5 100
vfine dfine 0 pwl(0 0 1 0)                        $ fine0 to fine31
vfineb dfineb 0 pwl(0 0 1 0)                      $ fine32 to fine63
rf0 dfine fine0 2k
rf1 dfine fine1 2k
rf2 dfine fine2 2k
rf3 dfine fine3 2k
rf4 dfine fine4 2k
rf5 dfine fine5 2k
rf6 dfine fine6 2k
rf7 dfine fine7 2k
rf8 dfine fine8 2k
rf9 dfine fine9 2k
rf10 dfine fine10 2k
rf11 dfine fine11 2k
rf12 dfine fine12 2k
rf13 dfine fine13 2k
rf14 dfine fine14 2k
rf15 dfine fine15 2k
rf16 dfine fine16 2k
rf17 dfine fine17 2k
rf18 dfine fine18 2k
rf19 dfine fine19 2k
rf20 dfine fine20 2k
rf21 dfine fine21 2k
rf22 dfine fine22 2k
rf23 dfine fine23 2k
rf24 dfine fine24 2k
rf25 dfine fine25 2k
rf26 dfine fine26 2k
rf27 dfine fine27 2k
rf28 dfine fine28 2k
rf29 dfine fine29 2k
rf30 dfine fine30 2k
rf31 dfine fine31 2k
rf32 dfineb fine32 2k
rf33 dfineb fine33 2k
rf34 dfineb fine34 2k
rf35 dfineb fine35 2k
rf36 dfineb fine36 2k
rf37 dfineb fine37 2k
rf38 dfineb fine38 2k
rf39 dfineb fine39 2k
rf40 dfineb fine40 2k
rf41 dfineb fine41 2k
rf42 dfineb fine42 2k
rf43 dfineb fine43 2k
rf44 dfineb fine44 2k
rf45 dfineb fine45 2k
rf46 dfineb fine46 2k
rf47 dfineb fine47 2k
rf48 dfineb fine48 2k
rf49 dfineb fine49 2k
rf50 dfineb fine50 2k
rf51 dfineb fine51 2k
rf52 dfineb fine52 2k
rf53 dfineb fine53 2k
rf54 dfineb fine54 2k
rf55 dfineb fine55 2k
rf56 dfineb fine56 2k
rf57 dfineb fine57 2k
rf58 dfineb fine58 2k
rf59 dfineb fine59 2k
rf60 dfineb fine60 2k
rf61 dfineb fine61 2k
rf62 dfineb fine62 2k
rf63 dfineb fine63 2k
vhalf dhalf 0 pwl(0 0 1 0)
rhalf dhalf half 2k
vprop dprop 0 pwl(0 0 1 0)
rprop dprop prop 2k

* A 0.2 V differential start holds in the operating point and is released at time zero.
.ic v(tp)=0.7 v(tn)=0.5

.control
set num_threads=1
* KLU is chosen here rather than in .options, so that the reset before the noise run can go
* back to Sparse, because ngspice refuses a noise analysis under KLU.
option klu
set wr_singlescale
set wr_vecnames
define bitof(x, k) floor(x/2^k) - 2*floor(x/2^(k+1))
define gray(x, k) bitof(x, k) + bitof(x, k+1) - 2*bitof(x, k)*bitof(x, k+1)

* SCHEDULE
* Bands go in Gray order, so one band bit toggles a step and band5 never turns off. Each band
* holds both fine-code ends, and the fine code toggles once a band. The post script measures
* the last 0.6 ns before every code change. A band bit that turns off waits longer than one
* that turns on, because its switch node must first charge to vdd through the pull-up. Each
* wait is the longest settling (to within one fine LSB) that a first run measured at typical, slow
* and fast, plus 0.3 ns. Every cell now has its own pull-up, so a low bit recovers as slowly as
* bit 3 and waits as long. The post script prints the least margin left.
let window = 0.6n
let edge = 40p
let tstart = 6n                                    $ start-up of the first band
let ktband = 26                                    $ code of the sensitivity runs
let ktstop = 8n
let fsettle = 1.65n                                $ after a fine-code toggle
compose onsettle values 1.4n 1.5n 2.1n 2.8n 2.8n 3.7n    $ after a band bit turns on
compose offsettle values 4.4n 4.4n 4.4n 4.4n 5.3n 5.3n   $ after a band bit turns off
let tband = vector(64)
let tfine = vector(64)
let t = tstart - window
let i = 0
while i < 64
  if i > 0
    let b = 0
    while bitof(i, b) = 0
      let b = b + 1
    end
    let tband[i] = t
    if gray(i, b) = 1
      let t = t + onsettle[b]
    else
      let t = t + offsettle[b]
    end
  end
  let t = t + window
  let tfine[i] = t
  let t = t + fsettle + window
  let i = i + 1
end

* The last band (32) then measures the half and the prop unit, each between two plain codes,
* over 1.2 ns windows.
let unit = fsettle + 2*window
let thalf = t + unit
let tref = thalf + unit
let tprop = tref + unit
let tend = tprop + unit
let tstop = tend + unit

* CODE WAVEFORMS
let pts = vector(260)
foreach bit 0 1 2 3 4 5
  let pts[0] = 0
  let pts[1] = 0
  let n = 2
  let i = 1
  while i < 64
    let now = gray(i, $bit)
    if now <> gray(i-1, $bit)
      let pts[n] = tband[i]
      let pts[n+1] = vddc*(1-now)
      let pts[n+2] = tband[i] + edge
      let pts[n+3] = vddc*now
      let n = n + 4
    end
    let i = i + 1
  end
  let pts[n] = tstop + 1n
  let pts[n+1] = pts[n-1]
  let wave = pts[0,n+1]
  alter @vb{$bit}[pwl] = wave
end

let pts[0] = 0
let pts[1] = 0
let n = 2
let i = 0
while i < 64
  let now = 1 - bitof(i, 0)
  let pts[n] = tfine[i]
  let pts[n+1] = vddc*(1-now)
  let pts[n+2] = tfine[i] + edge
  let pts[n+3] = vddc*now
  let n = n + 4
  let i = i + 1
end
let pts[n] = tstop + 1n
let pts[n+1] = 0
let wave = pts[0,n+1]
alter @vfine[pwl] = wave
alter @vfineb[pwl] = wave

let pts[0] = 0
let pts[1] = 0
let pts[2] = thalf
let pts[3] = 0
let pts[4] = thalf + edge
let pts[5] = vddc
let pts[6] = tref
let pts[7] = vddc
let pts[8] = tref + edge
let pts[9] = 0
let pts[10] = tstop + 1n
let pts[11] = 0
let wave = pts[0,11]
alter @vhalf[pwl] = wave
let pts[2] = tprop
let pts[4] = tprop + edge
let pts[6] = tend
let pts[8] = tend + edge
let wave = pts[0,11]
alter @vprop[pwl] = wave

* RANGE RUN
* The run pauses every 20 ns for a progress line. ngspice reports the first pause as "Too many
* iterations without convergence", and the run goes on unchanged. It expands $ and rewrites = in
* a shell line, so the CPU time is read from /proc by a one-line Python script.
save v(tp) v(tn) i(vdco) v(vdd_dco) v(xdco.tail) v(db0) v(db1) v(db2) v(db3) v(db4) v(db5) v(dfine) v(dhalf) v(dprop)
let tnext = 20n
stop when time > $&tnext
tran 2.5p $&tstop
while tnext < tstop
  echo "progress: $&tnext s of $&tstop s simulated"
  shell python3 -c "import os;p=os.getppid();s=open('/proc/%d/stat'%p).read().split();p=int(s[3]) if s[1]!='(ngspice)' else p;s=open('/proc/%d/stat'%p).read().split();print('progress: %.2f CPU min'%((int(s[13])+int(s[14]))/6000))"
  delete all
  let tnext = tnext + 20n
  if tnext < tstop
    stop when time > $&tnext
  end
  resume
end
echo "progress: range run done"
shell python3 -c "import os;p=os.getppid();s=open('/proc/%d/stat'%p).read().split();p=int(s[3]) if s[1]!='(ngspice)' else p;s=open('/proc/%d/stat'%p).read().split();print('progress: %.2f CPU min'%((int(s[13])+int(s[14]))/6000))"
wrdata dco_wave.txt v(tp) v(tn) i(vdco) v(vdd_dco) v(xdco.tail) v(db0) v(db1) v(db2) v(db3) v(db4) v(db5) v(dfine) v(dhalf) v(dprop)

* The first band again at half the step: its difference is the integration error.
tran 1.25p $&tstart
echo "progress: half-step run done"
shell python3 -c "import os;p=os.getppid();s=open('/proc/%d/stat'%p).read().split();p=int(s[3]) if s[1]!='(ngspice)' else p;s=open('/proc/%d/stat'%p).read().split();print('progress: %.2f CPU min'%((int(s[13])+int(s[14]))/6000))"
wrdata dco_half.txt v(tp) v(tn) i(vdco) v(vdd_dco) v(xdco.tail) v(db0) v(db1) v(db2) v(db3) v(db4) v(db5) v(dfine) v(dhalf) v(dprop)

* SUPPLY PUSHING
* Two cases at the lock point's code, each in two runs from the operating point. The step run
* holds 1.14 V to 8 ns, ramps the supplies to 1.26 V over 1 ns and stops at 14 ns, so the post
* script compares 6 to 8 ns with the 2 ns that end 5 ns after the ramp. The second run starts at
* 1.26 V and gives the settled figure, because the mirror gate's filter takes tens of
* microseconds to follow. In the ip case every supply steps, the code lines' high level with
* them. In the held case the DCO, the bias and the dividers step while the logic supply and the
* code lines stay at the corner's vdd.
*
* LOCK POINT OF THE PUSHING RUNS
* Line levels, 1 for a line driven high. The units have their gate on the tank, so a unit is
* large while its line is low: half the array is large and the half and prop units are small.
* Every vector of this section goes into the const plot, which each new run leaves in reach.
setplot const
let pushband = 31
let pushfine = 1                                   $ fine0 to fine31
let pushfineb = 0                                  $ fine32 to fine63
let pushhalf = 1
let pushprop = 1
let linelevel = vector(4)
let linelevel[0] = pushfine
let linelevel[1] = pushfineb
let linelevel[2] = pushhalf
let linelevel[3] = pushprop

compose supplystep values 0 1.14 8n 1.14 9n 1.26 20n 1.26
compose supplyhigh values 0 1.26 20n 1.26
compose zerowave values 0 0 20n 0
let ipstep = supplystep
let iphigh = supplyhigh
compose heldstep values 0 $&vddc 20n $&vddc
let heldhigh = heldstep
save v(tp) v(tn) i(vdco) v(vdd_dco) v(vdd_logic) v(xdco.tail) v(db0) v(db1) v(db2) v(db3) v(db4) v(db5) v(dfine) v(dfineb) v(dhalf) v(dprop)
foreach case ip held
  foreach run step high
    setplot const
    let supply = supply{$run}
    let logic = {$case}{$run}
    alter @vdco[pwl] = supply
    alter @vsup[pwl] = supply
    alter @vlogic[pwl] = logic
    foreach bit 0 1 2 3 4 5
      if bitof(pushband, $bit) = 1
        alter @vb{$bit}[pwl] = logic
      else
        alter @vb{$bit}[pwl] = zerowave
      end
    end
    let k = 0
    foreach line fine fineb half prop
      if linelevel[k] = 1
        alter @v{$line}[pwl] = logic
      else
        alter @v{$line}[pwl] = zerowave
      end
      let k = k + 1
    end
    if length(supply) > 4
      tran 2.5p 14n
    else
      tran 2.5p $&ktstop
    end
    wrdata dco_push_{$case}_{$run}.txt v(tp) v(tn) i(vdco) v(vdd_dco) v(vdd_logic) v(xdco.tail) v(db0) v(db1) v(db2) v(db3) v(db4) v(db5) v(dfine) v(dfineb) v(dhalf) v(dprop)
    echo "progress: pushing run $case $run done"
  end
end
compose flat values 0 $&vddc 1 $&vddc
alter @vdco[pwl] = flat
alter @vsup[pwl] = flat
alter @vlogic[pwl] = flat
shell python3 -c "import os;p=os.getppid();s=open('/proc/%d/stat'%p).read().split();p=int(s[3]) if s[1]!='(ngspice)' else p;s=open('/proc/%d/stat'%p).read().split();print('progress: %.2f CPU min'%((int(s[13])+int(s[14]))/6000))"

* TAIL SENSITIVITY
* Band 26 with the fine code low, near the lock point at every corner, from the operating point
* twice: once as in the range run and once with the tail step.
let pts[0] = 0
let pts[2] = ktstop + 1n
foreach bit 0 1 2 3 4 5
  let pts[1] = vddc*bitof(ktband, $bit)
  let pts[3] = pts[1]
  let wave = pts[0,3]
  alter @vb{$bit}[pwl] = wave
end
let pts[1] = 0
let pts[3] = 0
let wave = pts[0,3]
alter @vfine[pwl] = wave
alter @vfineb[pwl] = wave
alter @vhalf[pwl] = wave
alter @vprop[pwl] = wave
save v(tp) v(tn) i(vdco) v(xdco.tail)
tran 2.5p $&ktstop
meas tran tail_mean avg v(xdco.tail) from=6n to=8n
set tailv = "$&tail_mean"
wrdata dco_kt_base.txt v(tp) v(tn) i(vdco) v(xdco.tail)
alter vstep dc = $&vddc
tran 2.5p $&ktstop
wrdata dco_kt_step.txt v(tp) v(tn) i(vdco) v(xdco.tail)
echo "progress: sensitivity runs done"
shell python3 -c "import os;p=os.getppid();s=open('/proc/%d/stat'%p).read().split();p=int(s[3]) if s[1]!='(ngspice)' else p;s=open('/proc/%d/stat'%p).read().split();print('progress: %.2f CPU min'%((int(s[13])+int(s[14]))/6000))"
alter vstep dc = 0.4

* TAIL NOISE
option sparse
reset
alter rholdp = 1
alter rholdn = 1
alter rholdt = 1
alter vpairhold dc = $tailv
alter vtailhold dc = $tailv
op
noise v(sense) vnoisein dec 20 1k 100meg
setplot previous
wrdata dco_tail_noise.txt onoise_spectrum

* MIRROR OUTPUT CURVE
alter vpairhold dc = 0
dc vtailhold 0 0.8 5m
wrdata dco_tail_iv.txt v(xdco.tail) i(vtailhold) i(vidco)
shell python3 -c "import os;p=os.getppid();s=open('/proc/%d/stat'%p).read().split();p=int(s[3]) if s[1]!='(ngspice)' else p;s=open('/proc/%d/stat'%p).read().split();print('cpu_min', chr(61), '%.2f'%((int(s[13])+int(s[14]))/6000))"
.endc

.end
