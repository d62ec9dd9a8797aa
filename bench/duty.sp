Output duty cycle bench: the DCO at one code through the divide-by-two, converter and output buffer into 100 fF

.include analog/dco.sp
.include analog/coil.sp
.include analog/div2.sp
.include analog/c2c.sp
.include analog/obuf.sp
.include analog/tspc16.sp
.include analog/bias.sp
.include sg13g2_stdcell.spice

.options method=trap klu rshunt=1e9
.csparam vddc={vdd}

* SUPPLIES
* The output converter has a source of its own, so that its power can be read.
vsup vdd 0 {vdd}
vsupc vddc2c 0 {vdd}

* BIAS AND ENABLES
ven en_logic 0 {vdd}
xbiasen bias_en en_logic vdd 0 sg13g2_buf_1          $ bias_en from the logic
xdcoen dco_en en_logic vdd 0 sg13g2_buf_1            $ dco_en from the logic
xbias vbn idco bias_en vdd 0 bias
cwvbn vbn 0 10f                                       $ wire estimate: bias line to three tails, 100 um
cwidco idco 0 5f                                      $ wire estimate: bias to dco tail mirror, 50 um

* CODE LINES
* Band 36 with half the fine code set, within 3% of 4.0 GHz at every corner. The band lines carry
* up to 13 pF of switch gates and take an sg13g2_buf_16 (100 ohm), the fine, half and prop lines
* an sg13g2_buf_1 (2 kohm).
vhi dhi 0 {vdd}
vlo dlo 0 0
rb0 dlo band0 100
rb1 dlo band1 100
rb2 dhi band2 100
rb3 dlo band3 100
rb4 dlo band4 100
rb5 dhi band5 100
rf0 dhi fine0 2k
rf1 dhi fine1 2k
rf2 dhi fine2 2k
rf3 dhi fine3 2k
rf4 dhi fine4 2k
rf5 dhi fine5 2k
rf6 dhi fine6 2k
rf7 dhi fine7 2k
rf8 dhi fine8 2k
rf9 dhi fine9 2k
rf10 dhi fine10 2k
rf11 dhi fine11 2k
rf12 dhi fine12 2k
rf13 dhi fine13 2k
rf14 dhi fine14 2k
rf15 dhi fine15 2k
rf16 dhi fine16 2k
rf17 dhi fine17 2k
rf18 dhi fine18 2k
rf19 dhi fine19 2k
rf20 dhi fine20 2k
rf21 dhi fine21 2k
rf22 dhi fine22 2k
rf23 dhi fine23 2k
rf24 dhi fine24 2k
rf25 dhi fine25 2k
rf26 dhi fine26 2k
rf27 dhi fine27 2k
rf28 dhi fine28 2k
rf29 dhi fine29 2k
rf30 dhi fine30 2k
rf31 dhi fine31 2k
rf32 dlo fine32 2k
rf33 dlo fine33 2k
rf34 dlo fine34 2k
rf35 dlo fine35 2k
rf36 dlo fine36 2k
rf37 dlo fine37 2k
rf38 dlo fine38 2k
rf39 dlo fine39 2k
rf40 dlo fine40 2k
rf41 dlo fine41 2k
rf42 dlo fine42 2k
rf43 dlo fine43 2k
rf44 dlo fine44 2k
rf45 dlo fine45 2k
rf46 dlo fine46 2k
rf47 dlo fine47 2k
rf48 dlo fine48 2k
rf49 dlo fine49 2k
rf50 dlo fine50 2k
rf51 dlo fine51 2k
rf52 dlo fine52 2k
rf53 dlo fine53 2k
rf54 dlo fine54 2k
rf55 dlo fine55 2k
rf56 dlo fine56 2k
rf57 dlo fine57 2k
rf58 dlo fine58 2k
rf59 dlo fine59 2k
rf60 dlo fine60 2k
rf61 dlo fine61 2k
rf62 dlo fine62 2k
rf63 dlo fine63 2k
rhalf dlo half 2k
rprop dlo prop 2k

* OSCILLATOR
xdco tp tn band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47
+ fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63
+ half prop idco dco_en vdd 0 dco
xcoil tp tn 0 coil
ctp tp 0 6f                                           $ wire estimate: tank to div2 clock pair, 60 um of M5
ctn tn 0 6f                                           $ wire estimate: tank to div2 clock pair, 60 um of M5

* DIVIDE-BY-TWO
xdiv2 tp tn ip in qp qn vbn vdd 0 div2
cwip ip 0 2f                                          $ wire estimate: div2 to c2c, 20 um
cwin in 0 2f                                          $ wire estimate: div2 to c2c, 20 um
cwqp qp 0 2f                                          $ wire estimate: div2 to c2c, 20 um
cwqn qn 0 2f                                          $ wire estimate: div2 to c2c, 20 um

* OUTPUT PATH
xc2ci ip in oi vbn vddc2c 0 c2c
cwoi oi 0 3f                                          $ wire estimate: c2c to obuf, 30 um
xbuf oi clk vdd 0 obuf
cload clk 0 100f

* FEEDBACK PATH
* tspc16 runs free and loads the converter as in the core. Its outputs carry the detector's
* input inverters and the counter's clock pin as capacitance.
xc2cq qp qn oq vbn vdd 0 c2c
cwoq oq 0 3f                                          $ wire estimate: c2c to tspc16, 30 um
vrstn rstn_logic 0 pwl(0 0 0.2n 0 0.23n {vdd})
xrstn rstn rstn_logic vdd 0 sg13g2_buf_1              $ div_rstn from the logic
xtspc oq rstn fdiv fdivb vdd 0 tspc16
cwfdiv fdiv 0 8f                                      $ wire estimate: tspc16 to bbpd and the counter, 80 um
cwfdivb fdivb 0 5f                                    $ wire estimate: tspc16 to bbpd, 50 um
cdetp fdiv 0 8f                                       $ bbpd input inverter, 3.6 um of gate
cdetn fdivb 0 8f                                      $ bbpd input inverter, 3.6 um of gate
ccount fdiv 0 3f                                      $ counter flop clock pin

* START
* The operating point is taken with both enables high and tspc16 in reset, and a 0.6 V
* differential kick on the tank starts the oscillator at time zero. With tspc16 running, its
* first stage and the converter's output at rest formed a loop with no DC point at slow_cold.
.ic v(tp)=0.9 v(tn)=0.3
.ic v(ip)=1.2 v(in)=0.85 v(qp)=1.2 v(qn)=0.85

* The operating point failed in some mismatch samples. The 1 Gohm shunt on every node (rshunt)
* and a hint near mid-supply for the slicing inverters of c2c, which sit at their own threshold
* at DC, got every sample through.
.nodeset v(xc2ci.ga)=0.6 v(xc2ci.gb)=0.6 v(xc2ci.ia)=0.6 v(xc2ci.ib)=0.6
+ v(xc2cq.ga)=0.6 v(xc2cq.gb)=0.6 v(xc2cq.ia)=0.6 v(xc2cq.ib)=0.6

.control
set num_threads=1

* The converter's coupling settles within 6 ns of the start. The window from there reads within
* 0.15 points of the same run at 22 to 25 ns at every corner, the rest being the bias line's
* own settling.
let settle = 6n
let cycles = 6
let tstop = settle + (cycles + 1.5)*0.55n
save v(clk) v(tp) v(tn) v(ip) v(in) v(oi) i(vsupc)
tran 1p $&tstop 0 4p

* DUTY CYCLE
* High time over whole output periods, from the first rising edge after the converter's
* coupling has settled. The rising edges are counted from the settling time and the falling
* edges from the first rising edge, never in the time step that holds a td.
let vh = vddc/2
meas tran tfirst when v(clk)=$&vh rise=1 td=$&settle
let half = cycles/2
let high_early = 0
let high_late = 0
let k = 1
while k le cycles
  meas tran trise when v(clk)=$&vh rise=$&k td=$&settle
  meas tran tfall when v(clk)=$&vh fall=$&k td=$&tfirst
  if k le half
    let high_early = high_early + tfall - trise
  else
    let high_late = high_late + tfall - trise
  end
  let k = k + 1
end
let n = half + 1
meas tran tmid when v(clk)=$&vh rise=$&n td=$&settle
let n = cycles + 1
meas tran tlast when v(clk)=$&vh rise=$&n td=$&settle
let duty_pct = 100*(high_early + high_late)/(tlast - tfirst)
let clk_ghz = 1e-9*cycles/(tlast - tfirst)

* An output that is not full swing reads 0, and so does one whose two half windows differ by
* more than half a point, because the coupling has not settled.
let duty_drift_pct = 100*(high_late/(tlast - tmid) - high_early/(tmid - tfirst))
meas tran clk_low min v(clk) from=$&tfirst to=$&tlast
meas tran clk_high max v(clk) from=$&tfirst to=$&tlast
if clk_high - clk_low lt 0.8*vddc
  echo "output not full swing"
  let duty_pct = 0
end
if abs(duty_drift_pct) gt 0.5
  echo "duty still moving: $&duty_drift_pct points between the half windows"
  let duty_pct = 0
end

* TANK AND CONVERTER
let tank_mid = 0.5*(v(tp) + v(tn))
meas tran tank_cm avg tank_mid from=$&tfirst to=$&tlast
meas tran tank_pp pp v(tp) from=$&tfirst to=$&tlast
meas tran idd avg i(vsupc) from=$&tfirst to=$&tlast
meas tran tin_rise when v(ip)=v(in) rise=1 td=$&tfirst
meas tran tout_rise when v(oi)=$&vh rise=1 td=$&tin_rise
meas tran tin_fall when v(ip)=v(in) fall=1 td=$&tfirst
meas tran tout_fall when v(oi)=$&vh fall=1 td=$&tin_fall
let tank_cm_v = tank_cm
let tank_amp_mv = 500*tank_pp
let c2c_power_uw = -1e6*idd*vddc
let c2c_delay_ps = 0.5e12*(tout_rise - tin_rise + tout_fall - tin_fall)

echo "duty_pct = $&duty_pct"
echo "duty_drift_pct = $&duty_drift_pct"
echo "clk_ghz = $&clk_ghz"
echo "tank_cm_v = $&tank_cm_v"
echo "tank_amp_mv = $&tank_amp_mv"
echo "c2c_power_uw = $&c2c_power_uw"
echo "c2c_delay_ps = $&c2c_delay_ps"
.endc
.end
