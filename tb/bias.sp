bias testbench
.include analog/bias.sp
.include sg13g2_stdcell.spice

* RUN SELECTION
* ramp=1: vdd rises from 0 in 1 us with en tied high through a kit cell on the same supply.
* ramp=0: vdd is steady and the logic raises en at ten.
.param ramp=1 ten=200n

* SUPPLIES
vdd vdd 0 pwl(0 {(1-ramp)*vdd} 1u {vdd})
vcell vcell 0 pwl(0 {(1-ramp)*vdd} 1u {vdd})

* ENABLE FROM THE LOGIC
vena enin_a 0 pwl(0 0 1u {ramp*vdd})
venb enin enin_a pwl(0 0 {ten} 0 {ten+100p} {(1-ramp)*vdd})
xdrv en enin vcell 0 sg13g2_buf_1
cen en 0 10f                                       ; wire estimate

* BIAS
xdut vbn idco en vdd 0 bias
vidco idco dcoref 0

* DCO TAIL MIRROR INPUT
* The idco side of analog/dco.sp: reference diode, filter, enable and fast-start bypass, with the
* tail device's gate on the filter and its drain held at the 0.39 V it sits at in operation at
* typical. The DCO's enable rises with the bias's own here, so that the filter charges through the
* bypass inside the measured start-up. In operation it rises 64 reference cycles later, onto a
* settled idco.
xmref dcoref dcoref 0 0 sg13_lv_nmos w=20u l=1u
xmtail dcotail ng 0 0 sg13_lv_nmos w=480u l=1u ng=24
vdcotail dcotail 0 0.39
xrf dcoref ng 0 rhigh w=0.5u l=62u b=0
xcf ng 0 cap_cmim w=40u l=40u m=32
xmeni enb en 0 0 sg13_lv_nmos w=0.3u l=0.13u
xmepi enb en vcell vcell sg13_lv_pmos w=0.6u l=0.13u
xmoff dcoref enb 0 0 sg13_lv_nmos w=2u l=0.13u
xrt en timer 0 rppd w=0.5u l=1540u b=0
xct timer 0 cap_cmim w=52u l=52u
xmofft timer enb 0 0 sg13_lv_nmos w=0.5u l=0.13u
xinvp fast timer vcell vcell sg13_lv_pmos w=1u l=0.13u
xinvn fast timer 0 0 sg13_lv_nmos w=0.5u l=0.13u
xbyp dcoref fast ng 0 sg13_lv_nmos w=5u l=0.13u

* TAILS
* div2 (one a latch) and the two c2c cells, each drain held where it sits in operation at typical
vtaildiv divtails 0 0.28
xtdiv1 divtails vbn 0 0 sg13_lv_nmos w=56u l=0.5u ng=8
xtdiv2 divtails vbn 0 0 sg13_lv_nmos w=56u l=0.5u ng=8
vtailc2c c2ctails 0 0.40
xtc2c1 c2ctails vbn 0 0 sg13_lv_nmos w=7.5u l=0.5u
xtc2c2 c2ctails vbn 0 0 sg13_lv_nmos w=7.5u l=0.5u
cvbn vbn 0 100f                                    ; wire estimate

.control
option noinit
let tol = 0.02
let final_idco = 0
let final_vbn = 0
let startup_ramp_ns = 0
let startup_en_ns = 0
let ok = 1

* The start-up time is the last time at which idco or vbn is more than 2% off its final value.

* START-UP FROM THE SUPPLY RAMP
tran 0.2n 2u
let final_idco = i(vidco)[length(time) - 1]
let final_vbn = v(vbn)[length(time) - 1]
let outside = (abs(i(vidco) - final_idco) gt tol * final_idco) or (abs(v(vbn) - final_vbn) gt tol * final_vbn)
let startup_ramp_ns = 1e9 * vecmax(time * outside)

* START-UP FROM EN
alterparam ramp = 0
reset
tran 0.2n 1.5u
let final_idco = i(vidco)[length(time) - 1]
let final_vbn = v(vbn)[length(time) - 1]
let ten = 0
meas tran ten when v(en)=0.6 rise=1
if ten eq 0
  let ok = 0
end
let outside = (abs(i(vidco) - final_idco) gt tol * final_idco) or (abs(v(vbn) - final_vbn) gt tol * final_vbn)
let startup_en_ns = 1e9 * (vecmax(time * outside) - ten)

* OFF STATE AND OPERATING POINT
meas tran vbnoff max v(vbn) from=100n to=190n
meas tran idcooff max i(vidco) from=100n to=190n
meas tran iddoff avg i(vdd) from=100n to=190n
meas tran idd avg i(vdd) from=1.4u to=1.5u
meas tran idcopeak max i(vidco) from=190n to=1.5u
let vbn_v = final_vbn
let iref_ua = 1e6 * @n.xdut.xref.nsg13_lv_nmos[ids]
let idco_ua = 1e6 * final_idco
let itail_ua = -1e6 * (i(vtaildiv)[length(time) - 1] + i(vtailc2c)[length(time) - 1])
let power_uw = -1e6 * idd * v(vdd)[length(time) - 1]
let off_nw = -1e9 * iddoff * v(vdd)[length(time) - 1]
let vbn_off_mv = 1e3 * vbnoff
let idco_off_na = 1e9 * idcooff
let idco_peak_ua = 1e6 * idcopeak
let sense_mv = 1e3 * v(xdut.sense)[length(time) - 1]

if ok eq 1
  echo "vbn_v = $&vbn_v"
  echo "iref_ua = $&iref_ua"
  echo "idco_ua = $&idco_ua"
  echo "itail_ua = $&itail_ua"
  echo "power_uw = $&power_uw"
  echo "off_nw = $&off_nw"
  echo "vbn_off_mv = $&vbn_off_mv"
  echo "idco_off_na = $&idco_off_na"
  echo "startup_ramp_ns = $&startup_ramp_ns"
  echo "startup_en_ns = $&startup_en_ns"
  echo "idco_peak_ua = $&idco_peak_ua"
  echo "sense_mv = $&sense_mv"
end
.endc
.end
