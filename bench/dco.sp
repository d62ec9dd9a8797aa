DCO bench: all 64 coarse bands at both fine-code ends in one transient, with the div2 load

.include analog/dco.sp
.include analog/coil.sp
.include analog/div2.sp
.options method=trap klu
.csparam vddc={vdd}

* SUPPLIES
vdco vdd_dco 0 {vdd}                               $ the DCO alone, for its current
vsup vdd 0 {vdd}                                   $ div2, bias stand-ins and code drivers

* BIAS STAND-INS
xridco vdd idco vdd rppd w=1u l=31u b=0            $ 8 kohm, 89 uA into the tail mirror at typical
xrbn vdd vbn vdd rppd w=1u l=62u b=0               $ 16 kohm, 40 uA into one div2 bias unit
xmbn vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u          $ div2 bias unit
cwvbn vbn 0 10f                                    $ wire estimate: bias line to the div2 tails, 100 um
cwidco idco 0 5f                                   $ wire estimate: bias to dco tail mirror, 50 um

* OSCILLATOR AND ITS LOAD
xdco tp tn band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47
+ fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63
+ half prop idco en vdd_dco 0 dco
xcoil tp tn 0 coil
xdiv2 tp tn ip in qp qn vbn vdd 0 div2
ctp tp 0 6f                                        $ wire estimate: tank to div2 clock pair, 60 um of M5
ctn tn 0 6f                                        $ wire estimate: tank to div2 clock pair, 60 um of M5

* CODE LINES
* Each band line carries up to 13 pF of switch gates, so the logic drives it with an
* sg13g2_buf_16 (100 ohm). The fine, half and prop lines see 1 fF and take an sg13g2_buf_1
* (2 kohm). The control section below writes the piecewise-linear codes.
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
vfine dfine 0 pwl(0 0 1 0)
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
rf32 dfine fine32 2k
rf33 dfine fine33 2k
rf34 dfine fine34 2k
rf35 dfine fine35 2k
rf36 dfine fine36 2k
rf37 dfine fine37 2k
rf38 dfine fine38 2k
rf39 dfine fine39 2k
rf40 dfine fine40 2k
rf41 dfine fine41 2k
rf42 dfine fine42 2k
rf43 dfine fine43 2k
rf44 dfine fine44 2k
rf45 dfine fine45 2k
rf46 dfine fine46 2k
rf47 dfine fine47 2k
rf48 dfine fine48 2k
rf49 dfine fine49 2k
rf50 dfine fine50 2k
rf51 dfine fine51 2k
rf52 dfine fine52 2k
rf53 dfine fine53 2k
rf54 dfine fine54 2k
rf55 dfine fine55 2k
rf56 dfine fine56 2k
rf57 dfine fine57 2k
rf58 dfine fine58 2k
rf59 dfine fine59 2k
rf60 dfine fine60 2k
rf61 dfine fine61 2k
rf62 dfine fine62 2k
rf63 dfine fine63 2k
vhalf dhalf 0 pwl(0 0 1 0)
rhalf dhalf half 2k
vprop dprop 0 pwl(0 0 1 0)
rprop dprop prop 2k
ven den 0 {vdd}
ren den en 2k

* A 0.2 V differential start holds in the operating point and is released at time zero.
.ic v(tp)=0.7 v(tn)=0.5

.control
set wr_singlescale
set wr_vecnames
define bitof(x, k) floor(x/2^k) - 2*floor(x/2^(k+1))
define gray(x, k) bitof(x, k) + bitof(x, k+1) - 2*bitof(x, k)*bitof(x, k+1)

* SCHEDULE
* Bands go in Gray order, so one band bit toggles a step and band5 never turns off. Each band
* holds both fine-code ends, and the fine code toggles once a band. The post script measures
* the last 0.6 ns before every code change. A band bit that turns off waits longer than one
* that turns on, because its switch node must first charge to vdd through the pull-up.
let window = 0.6n
let edge = 40p
let tstart = 6n                                    $ start-up of the first band
let fsettle = 0.8n                                 $ after a fine-code toggle
compose onsettle values 1.2n 1.2n 2.0n 2.6n 3.5n 4.5n    $ after a band bit turns on
compose offsettle values 1.4n 2.2n 3.0n 5.0n 7.0n 7.0n   $ after a band bit turns off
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

* RUNS
save v(tp) v(tn) i(vdco) v(vdd_dco) v(db0) v(db1) v(db2) v(db3) v(db4) v(db5) v(dfine) v(dhalf) v(dprop)
tran 2.5p $&tstop
wrdata dco_wave.txt v(tp) v(tn) i(vdco) v(vdd_dco) v(db0) v(db1) v(db2) v(db3) v(db4) v(db5) v(dfine) v(dhalf) v(dprop)
* The first band again at half the step: its difference is the integration error.
tran 1.25p $&tstart
wrdata dco_half.txt v(tp) v(tn) i(vdco) v(vdd_dco) v(db0) v(db1) v(db2) v(db3) v(db4) v(db5) v(dfine) v(dhalf) v(dprop)
.endc

.end
