CML divide-by-two bench: input sweep to 5.5 GHz, regeneration gain & swing

.include analog/div2.sp
.include analog/c2c.sp
.include analog/obuf.sp

.param iref=40u fin=4e9 vcm=0.6 vamp=0.45 dckp=0 dckn=0 rshi=1e12 rshq=1e12 vshi=0 vshq=0 icmi=0 icmq=0
.options method=trap
.csparam vddc={vdd}

* SUPPLY AND TAIL BIAS
vsup vdd 0 {vdd}
iref vdd vbn {iref}
xref vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u

* TANK-LIKE CLOCK
vckp ckps 0 sin({vcm+dckp} {vamp} {fin} 0 0 0)
vckn ckns 0 sin({vcm+dckn} {vamp} {fin} 0 0 180)
rckp ckps ckp 50
rckn ckns ckn 50
cwckp ckp 0 5f $ wire estimate
cwckn ckn 0 5f $ wire estimate

xdut ckp ckn ip in qp qn vbn vdd 0 div2

* CONVERTERS AND THEIR LOADS
xc2ci ip in oi vbn vdd 0 c2c
xc2cq qp qn oq vbn vdd 0 c2c
xbuf oi clk vdd 0 obuf
cload clk 0 100f
xtspcn tn oq 0 0 sg13_lv_nmos w=0.74u l=0.13u
xtspcp tn oq vdd vdd sg13_lv_pmos w=1.12u l=0.13u

* HOLD-POINT PROBES (open during the sweep)
vshi ip xi {vshi}
rshi xi in {rshi}
vshq qp xq {vshq}
rshq xq qn {rshq}
icmi 0 ip {icmi}
icmq 0 qp {icmq}

.ic v(ip)=1.2 v(in)=0.85 v(qp)=1.2 v(qn)=0.85

.control
set num_threads=1

* INPUT SWEEP
* Each point runs 48 input cycles on a grid of 40 samples a cycle. Over cycles 16 to 44 the
* differential outputs must repeat after two input cycles & invert after one, & both
* converter outputs must swing rail to rail with the same period.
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
  linearize v(ip) v(in) v(qp) v(qn) v(oi) v(oq)
  let di = v(ip) - v(in)
  let dq = v(qp) - v(qn)
  let ai = di[640,1760]
  let ai1 = di[680,1800]
  let ai2 = di[720,1840]
  let aq = dq[640,1760]
  let aq1 = dq[680,1800]
  let aq2 = dq[720,1840]
  let ci = v(oi)
  let cq = v(oq)
  let ci0 = ci[640,1760]
  let ci2 = ci[720,1840]
  let cq0 = cq[640,1760]
  let cq2 = cq[720,1840]
  let ampi = vecmax(abs(ai))
  let ampq = vecmax(abs(aq))
  let repi = vecmax(abs(ai2 - ai)) / ampi
  let repq = vecmax(abs(aq2 - aq)) / ampq
  let invi = vecmax(abs(ai1 + ai)) / ampi
  let invq = vecmax(abs(aq1 + aq)) / ampq
  let swi = (vecmax(ci0) - vecmin(ci0)) / vddc
  let swq = (vecmax(cq0) - vecmin(cq0)) / vddc
  let repci = vecmax(abs(ci2 - ci0)) / vddc
  let repcq = vecmax(abs(cq2 - cq0)) / vddc
  let good = (ampi gt 0.1) & (ampq gt 0.1) & (repi lt 0.1) & (repq lt 0.1) & (invi lt 0.2) & (invq lt 0.2) & (swi gt 0.8) & (swq gt 0.8) & (repci lt 0.2) & (repcq lt 0.2)
  echo "point $&f good $&good amp $&ampi $&ampq rep $&repi $&repq inv $&invi $&invq cmos $&swi $&swq $&repci $&repcq"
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
* Each latch in turn is held with the clock parked at the tank's peaks and its outputs tied
* through a 10 mohm strap, which pins the balanced point. A +-1 mV step across the strap gives
* the differential conductance 1/RD - gm, a 10 uA push into the tied pair gives 1/RD, and the
* tied common mode gives ISS*RD = 2*(vdd - vcm).
foreach side i q
  if $side eq i
    alterparam dckp = -0.45
    alterparam dckn = 0.45
  else
    alterparam dckp = 0.45
    alterparam dckn = -0.45
  end
  alterparam rsh$side = 10m
  alterparam vsh$side = 0
  alterparam icm$side = 0
  reset
  op
  let value = (v({$side}p) + v({$side}n))/2
  set vbal = "$&value"
  alterparam vsh$side = 1m
  reset
  op
  let value = i(vsh$side)
  set iplus = "$&value"
  alterparam vsh$side = -1m
  reset
  op
  let value = i(vsh$side)
  set iminus = "$&value"
  alterparam vsh$side = 0
  alterparam icm$side = 10u
  reset
  op
  let value = (v({$side}p) + v({$side}n))/2
  set vpush = "$&value"
  alterparam rsh$side = 1e12
  alterparam icm$side = 0
  let gdiff = -($iplus - $iminus)/1m
  let gload = 10u/(2*($vpush - $vbal))
  let regen_gain = 1 - gdiff/gload
  let swing_mv = 2000*(vddc - $vbal)
  echo "regen_gain = $&regen_gain"
  echo "swing_mv = $&swing_mv"
end
.endc
.end
