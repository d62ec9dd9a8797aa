tspc16 bench: division, output edges and realignment, clocked through div2 and c2c

.include analog/div2.sp
.include analog/c2c.sp
.include analog/obuf.sp
.include analog/tspc16.sp
.include analog/bbpd.sp
.include analog/refbuf.sp
.include analog/bias.sp
.include sg13g2_stdcell.spice

.param fin=4e9 vcm=0.6 vamp=0.45 pulses=0
.options method=trap klu rshunt=1e9
.csparam vddc={vdd}

* SUPPLIES
* tspc16 has a source of its own, so that its power can be read.
vsup vdd 0 {vdd}
vsup16 vdd16 0 {vdd}

* BIAS
ven en_logic 0 {vdd}
xenable en en_logic vdd 0 sg13g2_buf_1                $ bias_en from the logic
xbias vbn idco en vdd 0 bias
cwvbn vbn 0 10f                                       $ wire estimate: bias line to three tails, 100 um
cwidco idco 0 5f                                      $ wire estimate: bias to dco tail mirror, 50 um

* DCO TAIL MIRROR INPUT
* The dco's reference diode. Its filter and the tail's gate behind it carry no current at DC
* and, behind the filter's 16 us time constant, do not move idco within a run. Their large gates
* made the operating point fail under mismatch, so they are left out.
xdcoref idco idco 0 0 sg13_lv_nmos w=20u l=1.0u

* TANK-LIKE CLOCK
vckp ckps 0 sin({vcm} {vamp} {fin} 0 0 0)
vckn ckns 0 sin({vcm} {vamp} {fin} 0 0 180)
rckp ckps ckp 50
rckn ckns ckn 50
cwckp ckp 0 6f                                        $ wire estimate: tank to clock pair, 60 um
cwckn ckn 0 6f                                        $ wire estimate: tank to clock pair, 60 um

* DIVIDE-BY-TWO AND CONVERTERS
xdiv2 ckp ckn ip in qp qn vbn vdd 0 div2
cwip ip 0 2f                                          $ wire estimate: div2 to c2c, 20 um
cwin in 0 2f                                          $ wire estimate: div2 to c2c, 20 um
cwqp qp 0 2f                                          $ wire estimate: div2 to c2c, 20 um
cwqn qn 0 2f                                          $ wire estimate: div2 to c2c, 20 um
xc2ci ip in oi vbn vdd 0 c2c
cwoi oi 0 3f                                          $ wire estimate: c2c to obuf, 30 um
xbuf oi clk vdd 0 obuf
cload clk 0 100f
xc2cq qp qn ck vbn vdd 0 c2c
cwck ck 0 3f                                          $ wire estimate: c2c to tspc16, 30 um

* DIV_RSTN FROM THE LOGIC
* Released at 6 ns. With pulses=1 it is then pulsed low five times from 16 ns, each release
* 4.1 ns after the last, which moves it 0.2 of a ck period at 4 GHz in.
.param low={vdd*(1-pulses)}
vrst rstn_logic 0 pwl(0 0 6n 0 6.1n {vdd}
+ 16.0n {vdd} 16.1n {low} 17.5n {low} 17.6n {vdd}
+ 20.1n {vdd} 20.2n {low} 21.6n {low} 21.7n {vdd}
+ 24.2n {vdd} 24.3n {low} 25.7n {low} 25.8n {vdd}
+ 28.3n {vdd} 28.4n {low} 29.8n {low} 29.9n {vdd}
+ 32.4n {vdd} 32.5n {low} 33.9n {low} 34.0n {vdd})
xrstn rstn rstn_logic vdd 0 sg13g2_buf_1
cwrstn rstn 0 5f                                      $ wire estimate

xdut ck rstn fdiv fdivb vdd16 0 tspc16

* REFERENCE PATH
vref ref_source 0 pulse(0 {vdd} 1n 300p 300p 3.7n 8n)
rref ref_source ref_in 50
xrefbuf ref_in clk_ref vdd 0 refbuf
cclkroot clk_ref 0 20f                                $ the logic's clock root
cwref clk_ref 0 5f                                    $ wire estimate: refbuf to bbpd, 50 um

* LOADS: DETECTOR, COUNTER AND WIRES
xdet clk_ref fdiv fdivb early late vdd 0 bbpd
cwearly early 0 3f
xcount count count_n fdiv count_n rstn vdd 0 sg13g2_dfrbp_1
cwfdiv fdiv 0 8f                                      $ wire estimate: tspc16 to bbpd and the counter, 80 um
cwfdivb fdivb 0 5f                                    $ wire estimate: tspc16 to bbpd, 50 um

.ic v(ip)=1.2 v(in)=0.85 v(qp)=1.2 v(qn)=0.85

* The operating point failed in some mismatch samples. The 1 Gohm shunt on every node (rshunt)
* and a hint near mid-supply for the slicing inverters of c2c, which sit at their own threshold
* at DC, got every sample through.
.nodeset v(xc2ci.ga)=0.6 v(xc2ci.gb)=0.6 v(xc2ci.ia)=0.6 v(xc2ci.ib)=0.6
+ v(xc2cq.ga)=0.6 v(xc2cq.gb)=0.6 v(xc2cq.ia)=0.6 v(xc2cq.ib)=0.6

.control
set num_threads=1
let vh = vddc/2
let v10 = vddc/10
let v90 = vddc - v10
let dco_cycles_min = 1000
let dco_cycles_max = 0
let ck_edges_min = 1000
let ck_edges_max = 0
let duty_pct = 0
let outb_duty_pct = 0
let skew_ps = 0
let rise_ps = 0
let fall_ps = 0
let power_uw = 0
let ck_rise_ps = 0
let ck_fall_ps = 0
save v(ckp) v(ckn) v(ck) v(fdiv) v(fdivb) v(rstn) i(vsup16)

* COUNTS AT 4.0 AND 4.4 GHZ IN
* Three fdiv periods from the second rising edge after release, once the converter's
* coupling has settled. Each must hold exactly 32 input cycles and 16 converter edges.
* The ck and input crossings are listed from the start of the run and then sorted into the
* periods. A meas with td= skips a crossing that lies in the same time step as td, and at
* fast_hot fdiv rises 0.75 ps before a ck edge, so counting from each fdiv edge lost one.
let fins = vector(2)
let fins[0] = 4.0e9
let fins[1] = 4.4e9
let run = 0
while run lt 2
  let f = fins[run]
  alterparam fin = $&f
  reset
  tran 1p 40n 0 5p
  let edges = vector(4)
  let j = 0
  while j lt 4
    let tedge = 1
    let n = j + 2
    meas tran tedge when v(fdiv)=$&vh rise=$&n td=6.2n
    let edges[j] = tedge
    let j = j + 1
  end
  let tlast = edges[3]

  * CROSSING LISTS
  let ck_rises = vector(200)*0 + 1
  let k = 0
  let tcross = 0
  while (tcross lt tlast) & (k lt 200)
    let tcross = 1
    let n = k + 1
    meas tran tcross when v(ck)=$&vh rise=$&n
    let ck_rises[k] = tcross
    let k = k + 1
  end
  let input_rises = vector(400)*0 + 1
  let k = 0
  let tcross = 0
  while (tcross lt tlast) & (k lt 400)
    let tcross = 1
    let n = k + 1
    meas tran tcross when v(ckp)=v(ckn) rise=$&n
    let input_rises[k] = tcross
    let k = k + 1
  end

  * EDGES IN EACH PERIOD
  let j = 0
  while j lt 3
    let tstart = edges[j]
    let tend = edges[j+1]
    let inside = (ck_rises ge tstart) & (ck_rises lt tend)
    let count = floor(mean(inside)*length(inside) + 0.5)
    let ck_edges_min = min(ck_edges_min, count)
    let ck_edges_max = max(ck_edges_max, count)
    let inside = (input_rises ge tstart) & (input_rises lt tend)
    let count = floor(mean(inside)*length(inside) + 0.5)
    let dco_cycles_min = min(dco_cycles_min, count)
    let dco_cycles_max = max(dco_cycles_max, count)
    let j = j + 1
  end
  let fghz = f/1e9
  echo "run at $&fghz GHz: $&ck_edges_min to $&ck_edges_max converter edges, $&dco_cycles_min to $&dco_cycles_max input cycles a period"

  * OUTPUT EDGES, CONVERTER EDGES INTO TSPC16 AND POWER AT 4.0 GHZ
  if run eq 0
    let t1 = edges[0]
    let t2 = edges[1]
    let t4 = edges[3]
    meas tran tf when v(fdiv)=$&vh fall=1 td=$&t1
    meas tran tbf when v(fdivb)=$&vh fall=1 td=$&t1
    meas tran tbr when v(fdivb)=$&vh rise=1 td=$&tbf
    meas tran tbf2 when v(fdivb)=$&vh fall=1 td=$&tbr
    meas tran trise trig v(fdiv) val=$&v10 rise=1 td=$&tf targ v(fdiv) val=$&v90 rise=1 td=$&tf
    meas tran tfall trig v(fdiv) val=$&v90 fall=1 td=$&t2 targ v(fdiv) val=$&v10 fall=1 td=$&t2
    meas tran tbcross when v(fdivb)=$&vh fall=1 td=$&tf
    meas tran idd avg i(vsup16) from=$&t1 to=$&t4
    meas tran tckr when v(ck)=$&vh rise=1 td=$&t1
    meas tran tckf when v(ck)=$&vh fall=1 td=$&t1
    meas tran ckrise trig v(ck) val=$&v10 rise=1 td=$&tckf targ v(ck) val=$&v90 rise=1 td=$&tckf
    meas tran ckfall trig v(ck) val=$&v90 fall=1 td=$&tckr targ v(ck) val=$&v10 fall=1 td=$&tckr
    let duty_pct = 100*(tf - t1)/(t2 - t1)
    let outb_duty_pct = 100*(tbr - tbf)/(tbf2 - tbf)
    let skew_ps = 1e12*(tbcross - t2)
    let rise_ps = 1e12*trise
    let fall_ps = 1e12*tfall
    let power_uw = -1e6*idd*vddc
    let ck_rise_ps = 1e12*ckrise
    let ck_fall_ps = 1e12*ckfall
  end
  destroy all
  let run = run + 1
end
let count_ok = (ck_edges_min eq 16) & (ck_edges_max eq 16) & (dco_cycles_min eq 32) & (dco_cycles_max eq 32)

* REALIGNMENT
* fdiv follows the first ck edge after a release by a fixed delay, unless the release falls
* inside the first stage's setup window, which costs one more ck period.
alterparam fin = 4.0e9
alterparam pulses = 1
reset
tran 1p 36n 0 5p
let tck = 0.5e-9
let delays = vector(5)
let k = 0
while k lt 5
  let from = 16e-9 + k*4.1e-9
  meas tran trelease when v(rstn)=$&vh rise=1 td=$&from
  meas tran tck1 when v(ck)=$&vh rise=1 td=$&trelease
  meas tran tout when v(fdiv)=$&vh rise=1 td=$&trelease
  let delays[k] = tout - tck1
  let phase = (tck1 - trelease)/tck
  let delay_ps = 1e12*delays[k]
  echo "release $&k: $&phase ck periods before the next ck edge, fdiv $&delay_ps ps after it"
  let k = k + 1
end
let clock_to_out = vecmin(delays)
let edges_after = 1 + floor((delays - clock_to_out)/tck + 0.5)
let latency_min = vecmin(edges_after)
let latency_max = vecmax(edges_after)
let clock_to_out_ps = 1e12*clock_to_out

echo "count_ok = $&count_ok"
echo "ck_edges_min = $&ck_edges_min"
echo "ck_edges_max = $&ck_edges_max"
echo "dco_cycles_min = $&dco_cycles_min"
echo "dco_cycles_max = $&dco_cycles_max"
echo "duty_pct = $&duty_pct"
echo "outb_duty_pct = $&outb_duty_pct"
echo "skew_ps = $&skew_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "latency_min = $&latency_min"
echo "latency_max = $&latency_max"
echo "clock_to_out_ps = $&clock_to_out_ps"
echo "ck_rise_ps = $&ck_rise_ps"
echo "ck_fall_ps = $&ck_fall_ps"
echo "power_uw = $&power_uw"
.endc
.end
