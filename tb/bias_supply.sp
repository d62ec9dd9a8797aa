Bias supply rejection: idco into the DCO's reference diode and vbn into one div2 tail, 1.14 to 1.26 V
.include analog/bias.sp
.include sg13g2_stdcell.spice

vsup vdd 0 {vdd}
xen en vdd vdd 0 sg13g2_buf_1
xdut vbn idco en vdd 0 bias

* LOADS
* A copy of the DCO's reference diode on idco, and a copy of one div2 tail on vbn with its drain
* held at the tail node's level in operation, so the current read is the tail's own.
vidco idco dref 0
xmref dref dref 0 0 sg13_lv_nmos w=20u l=1u
vtaildiv divtails 0 0.28
xtdiv divtails vbn 0 0 sg13_lv_nmos w=56u l=0.5u ng=8

.control
set num_threads=1
dc vsup 1.14 1.26 0.06
let idco_114_ua = 1e6*i(vidco)[0]
let idco_120_ua = 1e6*i(vidco)[1]
let idco_126_ua = 1e6*i(vidco)[2]
let idco_move_pct = 100*(i(vidco)[2]-i(vidco)[0])/i(vidco)[1]
let tail_120_ua = -1e6*i(vtaildiv)[1]
let vbn_move_pct = 100*(i(vtaildiv)[2]-i(vtaildiv)[0])/i(vtaildiv)[1]
print idco_114_ua idco_120_ua idco_126_ua idco_move_pct tail_120_ua vbn_move_pct
.endc
.end
