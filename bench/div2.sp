CML divide-by-two bench: input sweep to 5.5 GHz, regeneration gain and swing

.include analog/div2.sp
.include analog/c2c.sp
.include analog/obuf.sp

* The sweep runs at the weakest tank drive the interface allows (0.5 V common mode,
* 0.35 V peak a side). The hold point parks the clock at the typical tank's peaks.
.param fin=4e9 vcm=0.5 vamp=0.35 ckp0={vcm} ckn0={vcm} iref=40u
.param rstrapi=1e12 rstrapq=1e12 vstrapi=0 vstrapq=0 ipushi=0 ipushq=0
.options method=trap
.csparam vddc={vdd}

* SUPPLY AND TAIL BIAS
vsup vdd 0 {vdd}
iref vdd vbn {iref}                                   $ stands for the constant-gm bias
xref vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u             $ bias unit
cwvbn vbn 0 10f                                       $ wire estimate: bias line to the tails, 100 um

* TANK-LIKE CLOCK
vckp ckps 0 sin({ckp0} {vamp} {fin} 0 0 0)
vckn ckns 0 sin({ckn0} {vamp} {fin} 0 0 180)
rckp ckps ckp 50
rckn ckns ckn 50
cwckp ckp 0 6f                                        $ wire estimate: tank to clock pair, 60 um
cwckn ckn 0 6f                                        $ wire estimate: tank to clock pair, 60 um

xdut ckp ckn ip in qp qn vbn vdd 0 div2
cwip ip 0 2f                                          $ wire estimate: div2 to c2c, 20 um
cwin in 0 2f                                          $ wire estimate: div2 to c2c, 20 um
cwqp qp 0 2f                                          $ wire estimate: div2 to c2c, 20 um
cwqn qn 0 2f                                          $ wire estimate: div2 to c2c, 20 um

* CONVERTERS AND THEIR LOADS
xc2ci ip in oi vbn vdd 0 c2c
cwoi oi 0 3f                                          $ wire estimate: c2c to obuf, 30 um
xbuf oi clk vdd 0 obuf
cload clk 0 100f
xc2cq qp qn oq vbn vdd 0 c2c
cwoq oq 0 3f                                          $ wire estimate: c2c to tspc16, 30 um
xtspcn tn oq 0 0 sg13_lv_nmos w=0.74u l=0.13u         $ tspc16 first stage, about 2 fF
xtspcp tn oq vdd vdd sg13_lv_pmos w=1.12u l=0.13u

* HOLD-POINT PROBES, OPEN DURING THE SWEEP
vstrapi ip xi {vstrapi}
rstrapi xi in {rstrapi}
vstrapq qp xq {vstrapq}
rstrapq xq qn {rstrapq}
ipushi 0 ip {ipushi}
ipushq 0 qp {ipushq}

.ic v(ip)=1.2 v(in)=0.85 v(qp)=1.2 v(qn)=0.85

.control
set num_threads=1

* INPUT SWEEP
* Each point runs 48 input cycles on a grid of 40 samples a cycle. Over cycles 16 to 44
* both differential outputs must swing at least 100 mV, repeat after two input cycles and
* invert after one. The converters are loads here; their own limit is near 2.5 GHz out.
let fstart = 3.0e9
let fstep = 0.1e9
let npoints = 26
let fmax = 0
let broken = 0
let k = 0
while k < npoints
  let f = fstart + k*fstep
  alterparam fin = $&f
  reset
  let tstep = 1/f/40
  let tstop = 48/f
  let tmax = 1/f/50
  tran $&tstep $&tstop 0 $&tmax
  linearize v(ip) v(in) v(qp) v(qn)
  let di = v(ip) - v(in)
  let dq = v(qp) - v(qn)
  let ai = di[640,1760]
  let ai1 = di[680,1800]
  let ai2 = di[720,1840]
  let aq = dq[640,1760]
  let aq1 = dq[680,1800]
  let aq2 = dq[720,1840]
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
end
.endc
.end
