Output duty cycle bench: divide-by-two, converter and output buffer into 100 fF

.include analog/div2.sp
.include analog/c2c.sp
.include analog/obuf.sp

.param fin=4e9 vcm=0.6 vamp=0.45 iref=40u
.options method=trap
.csparam vddc={vdd}

* SUPPLY AND TAIL BIAS
vsup vdd 0 {vdd}
iref vdd vbn {iref}                                   $ stands for the constant-gm bias
xref vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u             $ bias unit
cwvbn vbn 0 10f                                       $ wire estimate: bias line to the tails, 100 um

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

* QUADRATURE PATH
xc2cq qp qn oq vbn vdd 0 c2c
cwoq oq 0 3f                                          $ wire estimate: c2c to tspc16, 30 um
xtspcn tn oq 0 0 sg13_lv_nmos w=0.74u l=0.13u         $ tspc16 first stage, about 2 fF
xtspcp tn oq vdd vdd sg13_lv_pmos w=1.12u l=0.13u

.ic v(ip)=1.2 v(in)=0.85 v(qp)=1.2 v(qn)=0.85

.control
set num_threads=1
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
