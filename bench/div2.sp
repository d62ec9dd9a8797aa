CML divide-by-two bench: input sweep to 5.5 GHz, regeneration gain and swing

.include analog/div2.sp
.include analog/c2c.sp
.include analog/obuf.sp
.include analog/tspc16.sp
.include analog/bias.sp
.include sg13g2_stdcell.spice

* The sweep runs at the weakest tank drive the interface allows (0.5 V common mode,
* 0.35 V peak a side). The hold point parks the clock at the typical tank's peaks.
.param fin=4e9 vcm=0.5 vamp=0.35 ckp0={vcm} ckn0={vcm}
.param rstrapi=1e12 rstrapq=1e12 vstrapi=0 vstrapq=0 ipushi=0 ipushq=0 rstn_level={vdd}
.options method=trap klu rshunt=1e9
.csparam vddc={vdd}

* SUPPLIES
* div2 has a source of its own, so that its tail current can be read.
vsup vdd 0 {vdd}
vsupdiv vdddiv 0 {vdd}

* BIAS
ven en_logic 0 {vdd}
xenable en en_logic vdd 0 sg13g2_buf_1                $ bias_en from the logic
xbias vbn idco en vdd 0 bias
cwvbn vbn 0 10f                                       $ wire estimate: bias line to three tails, 100 um
cwidco idco 0 5f                                      $ wire estimate: bias to dco tail mirror, 50 um

* DCO TAIL MIRROR INPUT
* The dco's reference diode. Its filter and the tail's gate behind it carry no current at DC
* and, behind the filter's 1.1 us corner, do not move idco within a run. Their large gates
* made the operating point fail under mismatch, so they are left out.
xdcoref idco idco 0 0 sg13_lv_nmos w=5u l=0.26u

* TANK-LIKE CLOCK
vckp ckps 0 sin({ckp0} {vamp} {fin} 0 0 0)
vckn ckns 0 sin({ckn0} {vamp} {fin} 0 0 180)
rckp ckps ckp 50
rckn ckns ckn 50
cwckp ckp 0 6f                                        $ wire estimate: tank to clock pair, 60 um
cwckn ckn 0 6f                                        $ wire estimate: tank to clock pair, 60 um

xdut ckp ckn ip in qp qn vbn vdddiv 0 div2
cwip ip 0 2f                                          $ wire estimate: div2 to c2c, 20 um
cwin in 0 2f                                          $ wire estimate: div2 to c2c, 20 um
cwqp qp 0 2f                                          $ wire estimate: div2 to c2c, 20 um
cwqn qn 0 2f                                          $ wire estimate: div2 to c2c, 20 um

* OUTPUT PATH
xc2ci ip in oi vbn vdd 0 c2c
cwoi oi 0 3f                                          $ wire estimate: c2c to obuf, 30 um
xbuf oi clk vdd 0 obuf
cload clk 0 100f

* FEEDBACK PATH
* tspc16 runs free and loads the converter as in the core. Its outputs carry the detector's
* input inverters and the counter's clock pin as capacitance.
xc2cq qp qn oq vbn vdd 0 c2c
cwoq oq 0 3f                                          $ wire estimate: c2c to tspc16, 30 um
vrstn rstn_logic 0 {rstn_level}
xrstn rstn rstn_logic vdd 0 sg13g2_buf_1              $ div_rstn from the logic
xtspc oq rstn fdiv fdivb vdd 0 tspc16
cwfdiv fdiv 0 8f                                      $ wire estimate: tspc16 to bbpd and the counter, 80 um
cwfdivb fdivb 0 5f                                    $ wire estimate: tspc16 to bbpd, 50 um
cdetp fdiv 0 8f                                       $ bbpd input inverter, 3.6 um of gate
cdetn fdivb 0 8f                                      $ bbpd input inverter, 3.6 um of gate
ccount fdiv 0 3f                                      $ counter flop clock pin

* HOLD-POINT PROBES, OPEN DURING THE SWEEP
vstrapi ip xi {vstrapi}
rstrapi xi in {rstrapi}
vstrapq qp xq {vstrapq}
rstrapq xq qn {rstrapq}
ipushi 0 ip {ipushi}
ipushq 0 qp {ipushq}

.ic v(ip)=1.2 v(in)=0.85 v(qp)=1.2 v(qn)=0.85

* The operating point failed in some mismatch samples. The 1 Gohm shunt on every node (rshunt)
* and a hint near mid-supply for the slicing inverters of c2c, which sit at their own threshold
* at DC, got every sample through.
.nodeset v(xc2ci.ga)=0.6 v(xc2ci.gb)=0.6 v(xc2ci.ia)=0.6 v(xc2ci.ib)=0.6
+ v(xc2cq.ga)=0.6 v(xc2cq.gb)=0.6 v(xc2cq.ia)=0.6 v(xc2cq.ib)=0.6

.control
set num_threads=1

* INPUT SWEEP
* Eight points from 3.4 to 5.5 GHz, one of them at the 4.9 GHz of the row. Each runs 40
* input cycles on a grid of 40 samples a cycle. Over cycles 12 to 36 both differential
* outputs must swing at least 100 mV, repeat after two input cycles and invert after one.
* The converters and tspc16 are loads here. The converters' own limit is near 2.5 GHz out.
let fstart = 3.4e9
let fstep = 0.3e9
let npoints = 8
let fmax = 0
let broken = 0
let k = 0
save v(ip) v(in) v(qp) v(qn)
while k < npoints
  let f = fstart + k*fstep
  alterparam fin = $&f
  reset
  let tstep = 1/f/40
  let tstop = 40/f
  let tmax = 1/f/50
  tran $&tstep $&tstop 0 $&tmax
  linearize v(ip) v(in) v(qp) v(qn)
  let di = v(ip) - v(in)
  let dq = v(qp) - v(qn)
  let ai = di[480,1440]
  let ai1 = di[520,1480]
  let ai2 = di[560,1520]
  let aq = dq[480,1440]
  let aq1 = dq[520,1480]
  let aq2 = dq[560,1520]
  let ampi = vecmax(abs(ai))
  let ampq = vecmax(abs(aq))
  let repi = vecmax(abs(ai2 - ai))/ampi
  let repq = vecmax(abs(aq2 - aq))/ampq
  let invi = vecmax(abs(ai1 + ai))/ampi
  let invq = vecmax(abs(aq1 + aq))/ampq
  let good = (ampi gt 0.1) & (ampq gt 0.1) & (repi lt 0.1) & (repq lt 0.1) & (invi lt 0.2) & (invq lt 0.2)
  let fghz = f/1e9
  echo "sweep $&fghz GHz: divides $&good, swing $&ampi V"
  if good
    if broken = 0
      let fmax = f
    end
  else
    let broken = 1
  end
  destroy all
  let k = k + 1
end
let fmax_ghz = fmax/1e9
echo "fmax_ghz = $&fmax_ghz"

* HOLD POINT
* Each latch in turn holds, with the clock parked at 1.05 V and 0.15 V, and its outputs
* strapped through 10 mohm, which pins the balanced point. A +-1 mV step across the strap
* gives the differential conductance 1/RD - gm, a 10 uA push into the strapped pair gives
* 1/RD, and the strapped common mode gives ISS*RD = 2*(vdd - vcm). The gain read this
* way already carries the pair's output conductance.
* tspc16 is held in reset here. With the clock parked the converter's output rests at its
* own threshold, and the first stage, which feeds its output back as data, then closes an
* inverting loop of high gain whose DC point Newton did not find at ss and -40 C. The
* reset breaks that loop, and no DC path joins tspc16 to div2 or the bias.
save all
alterparam rstn_level = 0
foreach side 0 1
  if $side = 0
    set name = i
    alterparam ckp0 = 0.15
    alterparam ckn0 = 1.05
  else
    set name = q
    alterparam ckp0 = 1.05
    alterparam ckn0 = 0.15
  end
  alterparam vamp = 0
  alterparam rstrap$name = 10m
  alterparam vstrap$name = 0
  alterparam ipush$name = 0
  reset
  op
  let value = (v({$name}p) + v({$name}n))/2
  set vbalanced = "$&value"
  let value = -1e6*i(vsupdiv)/2
  set iss = "$&value"
  let value = 1000*v(vbn)
  set vbias = "$&value"
  alterparam vstrap$name = 1m
  reset
  op
  let value = i(vstrap$name)
  set iplus = "$&value"
  alterparam vstrap$name = -1m
  reset
  op
  let value = i(vstrap$name)
  set iminus = "$&value"
  alterparam vstrap$name = 0
  alterparam ipush$name = 10u
  reset
  op
  let value = (v({$name}p) + v({$name}n))/2
  set vpushed = "$&value"
  alterparam rstrap$name = 1e12
  alterparam ipush$name = 0
  let gdiff = -($iplus - $iminus)/1m
  let gload = 10u/(2*($vpushed - $vbalanced))
  let regen_gain = 1 - gdiff/gload
  let swing_mv = 2000*(vddc - $vbalanced)
  echo "latch $name"
  echo "regen_gain = $&regen_gain"
  echo "swing_mv = $&swing_mv"
  echo "iss_ua = $iss"
  echo "vbn_mv = $vbias"
end
.endc
.end
