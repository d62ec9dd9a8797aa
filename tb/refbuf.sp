refbuf testbench
.include analog/refbuf.sp
.include analog/bbpd.sp

* REFERENCE INPUT
* 125 MHz square of 0 to 1.2 V, 300 ps between 10% and 90%, through 50 Ohm
.param tref=8n tedge=375p
vref src 0 pulse(0 1.2 1n {tedge} {tedge} {tref/2-tedge} {tref})
rsrc src in 50

* BUFFER AND LOAD
vdd vdd 0 {vdd}
vdet vdet 0 {vdd}
xdut in clk_ref vdd 0 refbuf
xdet clk_ref fdiv fdivb early late vdet 0 bbpd
vfdiv fdiv 0 {vdd}
vfdivb fdivb 0 0
croot clk_ref 0 20f                                ; logic clock root

.control
option noinit
let vh = 0
let v10 = 0
let v90 = 0
let from = 0
let to = 0

* The coupling node settles with a time constant of about 100 ns, so the figures come from the
* last five cycles of 700 ns.
tran 5p 700n
let vh = v(vdd)[0] / 2
let v10 = v(vdd)[0] / 10
let v90 = v(vdd)[0] - v10
let from = 656n
let to = 696n

let tr1 = 0
let tf1 = 0
let tr2 = 0
let trise = 0
let tfall = 0
let tin = 0
let tout = 0
meas tran tr1 when v(clk_ref)=$&vh rise=1 td=$&from
meas tran tf1 when v(clk_ref)=$&vh fall=1 td=$&tr1
meas tran tr2 when v(clk_ref)=$&vh rise=1 td=$&tf1
meas tran trise trig v(clk_ref) val=$&v10 rise=1 td=$&tf1 targ v(clk_ref) val=$&v90 rise=1 td=$&tf1
meas tran tfall trig v(clk_ref) val=$&v90 fall=1 td=$&tr1 targ v(clk_ref) val=$&v10 fall=1 td=$&tr1
meas tran tin when v(in)=0.6 rise=1 td=$&from
meas tran tout when v(clk_ref)=$&vh fall=1 td=$&tin
meas tran idd avg i(vdd) from=$&from to=$&to

let rise_ps = 1e12 * trise
let fall_ps = 1e12 * tfall
let duty_pct = 100 * (tf1 - tr1) / (tr2 - tr1)
let delay_ps = 1e12 * (tout - tin)
let power_uw = -1e6 * idd * v(vdd)[0]

* A failed measure leaves its zero, and then no figure is printed.
if (tr1 gt 0) and (tf1 gt 0) and (tr2 gt 0) and (trise gt 0) and (tfall gt 0) and (tout gt 0)
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
  echo "duty_pct = $&duty_pct"
  echo "delay_ps = $&delay_ps"
  echo "power_uw = $&power_uw"
end
.endc
.end
