Output duty cycle bench: divide-by-two, converter and output buffer into 100 fF

.include analog/div2.sp
.include analog/c2c.sp
.include analog/obuf.sp
.include analog/tspc16.sp
.include analog/bias.sp
.include sg13g2_stdcell.spice

.param fin=4e9 vcm=0.6 vamp=0.45
.options method=trap klu rshunt=1e9
.csparam vddc={vdd}

* SUPPLY
vsup vdd 0 {vdd}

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
vckp ckps 0 sin({vcm} {vamp} {fin} 0 0 0)
vckn ckns 0 sin({vcm} {vamp} {fin} 0 0 180)
rckp ckps ckp 50
rckn ckns ckn 50
cwckp ckp 0 6f                                        $ wire estimate: tank to clock pair, 60 um
cwckn ckn 0 6f                                        $ wire estimate: tank to clock pair, 60 um

xdut ckp ckn ip in qp qn vbn vdd 0 div2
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
vrstn rstn_logic 0 {vdd}
xrstn rstn rstn_logic vdd 0 sg13g2_buf_1              $ div_rstn from the logic
xtspc oq rstn fdiv fdivb vdd 0 tspc16
cwfdiv fdiv 0 8f                                      $ wire estimate: tspc16 to bbpd and the counter, 80 um
cwfdivb fdivb 0 5f                                    $ wire estimate: tspc16 to bbpd, 50 um
cdetp fdiv 0 8f                                       $ bbpd input inverter, 3.6 um of gate
cdetn fdivb 0 8f                                      $ bbpd input inverter, 3.6 um of gate
ccount fdiv 0 3f                                      $ counter flop clock pin

.ic v(ip)=1.2 v(in)=0.85 v(qp)=1.2 v(qn)=0.85

* The operating point failed in some mismatch samples. The 1 Gohm shunt on every node (rshunt)
* and a hint near mid-supply for the slicing inverters of c2c, which sit at their own threshold
* at DC, got every sample through.
.nodeset v(xc2ci.ga)=0.6 v(xc2ci.gb)=0.6 v(xc2ci.ia)=0.6 v(xc2ci.ib)=0.6
+ v(xc2cq.ga)=0.6 v(xc2cq.gb)=0.6 v(xc2cq.ia)=0.6 v(xc2cq.ib)=0.6

.control
set num_threads=1
save v(clk)
tran 1p 12n 0 4p

* DUTY CYCLE
* Share of a 1 ps grid above vdd/2 over eight output cycles, 8 to 12 ns, after the
* converter's coupling has settled. An output that does not toggle reads 0.
linearize v(clk)
let window = v(clk)[8000,11999]
let duty_pct = 100*mean(window gt vddc/2)
let span = (vecmax(window) - vecmin(window))/vddc
if span lt 0.8
  let duty_pct = 0
end
echo "duty_pct = $&duty_pct"
.endc
.end
