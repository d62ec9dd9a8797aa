Output duty cycle bench: divide-by-two, converter and output buffer into 100 fF

.include analog/div2.sp
.include analog/c2c.sp
.include analog/obuf.sp

.param iref=40u fin=4e9 vcm=0.6 vamp=0.45
.options method=trap
.csparam vddc={vdd}

* SUPPLY AND TAIL BIAS
vsup vdd 0 {vdd}
iref vdd vbn {iref}
xref vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u

* TANK-LIKE CLOCK
vckp ckps 0 sin({vcm} {vamp} {fin} 0 0 0)
vckn ckns 0 sin({vcm} {vamp} {fin} 0 0 180)
rckp ckps ckp 50
rckn ckns ckn 50
cwckp ckp 0 6f $ wire estimate
cwckn ckn 0 6f $ wire estimate

xdut ckp ckn ip in qp qn vbn vdd 0 div2
cwip ip 0 2f $ wire estimate
cwin in 0 2f $ wire estimate
cwqp qp 0 2f $ wire estimate
cwqn qn 0 2f $ wire estimate

* OUTPUT PATH
xc2ci ip in oi vbn vdd 0 c2c
cwoi oi 0 3f $ wire estimate
xbuf oi clk vdd 0 obuf
cload clk 0 100f

* QUADRATURE PATH LOAD
xc2cq qp qn oq vbn vdd 0 c2c
cwoq oq 0 3f $ wire estimate
xtspcn tn oq 0 0 sg13_lv_nmos w=0.74u l=0.13u
xtspcp tn oq vdd vdd sg13_lv_pmos w=1.12u l=0.13u

.ic v(ip)=1.2 v(in)=0.85 v(qp)=1.2 v(qn)=0.85

.control
set num_threads=1
tran 1p 12n 0 4p

* DUTY CYCLE
* The time above vdd/2 over eight output cycles (8 to 12 ns) on a 1 ps grid.
linearize v(clk)
let window = v(clk)[8000,11999]
let high = window gt vddc/2
let duty_pct = 100*mean(high)
let span = (vecmax(window) - vecmin(window))/vddc
if span lt 0.8
  let duty_pct = 0
end
echo "duty_pct = $&duty_pct"
.endc
.end
