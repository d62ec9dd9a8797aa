* Behavioural stand-ins for the oscillator and the dividers, with the ports of the
* transistor cells. They share the oscillator phase on the global node phase_dco
* (in DCO cycles), so any mix of stand-ins and transistor cells stays consistent.
* Parameters come from the deck: behav_f0 (Hz, every code line low), behav_kband and
* behav_kfine (Hz a line at every line low, a positive value lowering the frequency as its line
* rises; the flipped fine units give a negative behav_kfine), behav_theta16
* (fdiv phase at t = 0, in cycles of fdiv). The values below are defaults, and a .param
* of the deck after this file replaces them.
* behav_carrier=0 holds the tank and div2 outputs at one fixed state instead of the carrier.
* Set it only when tspc16 is a stand-in too, because tspc16 then follows phase_dco and nothing
* in the loop reads those outputs, while their GHz edges through c2c and obuf cost half the run.
.global phase_dco
.param behav_power=-1 behav_whalf=0.5 behav_wprop=0.5 behav_carrier=1
.param behav_tank_cm=0.6 behav_tank_amp=0.45 behav_div2_cm=1.0 behav_div2_amp=0.175 behav_c2c_gain=20

.subckt dco tp tn band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63 half prop idco en vdd vss
* PHASE INTEGRATOR
* The codes ask for a drop s (Hz), and f = f0*(1 + s/(p*f0))^-p with p = behav_power. p = 0.5 is
* the tank's 1/sqrt(LC) with the units adding capacitance, and p = -1 the straight line f0 - s.
* s sits on a node of its own (in GHz), because a law of 70 line voltages in one source made
* ngspice differentiate the whole power for every line, a third of the closed loop's CPU time.
bdrop drop vss v = 1e-9*(
+ behav_kband*(1*v(band0)+2*v(band1)+4*v(band2)+8*v(band3)+16*v(band4)+32*v(band5))
+ + behav_kfine*(
+ v(fine0)+v(fine1)+v(fine2)+v(fine3)+v(fine4)+v(fine5)+v(fine6)+v(fine7)+
+ v(fine8)+v(fine9)+v(fine10)+v(fine11)+v(fine12)+v(fine13)+v(fine14)+v(fine15)+
+ v(fine16)+v(fine17)+v(fine18)+v(fine19)+v(fine20)+v(fine21)+v(fine22)+v(fine23)+
+ v(fine24)+v(fine25)+v(fine26)+v(fine27)+v(fine28)+v(fine29)+v(fine30)+v(fine31)+
+ v(fine32)+v(fine33)+v(fine34)+v(fine35)+v(fine36)+v(fine37)+v(fine38)+v(fine39)+
+ v(fine40)+v(fine41)+v(fine42)+v(fine43)+v(fine44)+v(fine45)+v(fine46)+v(fine47)+
+ v(fine48)+v(fine49)+v(fine50)+v(fine51)+v(fine52)+v(fine53)+v(fine54)+v(fine55)+
+ v(fine56)+v(fine57)+v(fine58)+v(fine59)+v(fine60)+v(fine61)+v(fine62)+v(fine63)+
+ behav_whalf*v(half)+behav_wprop*v(prop)))/v(vdd)
bphase vss phase_dco i = 1e-9*behav_f0*pow(1 + 1e9*v(drop)/(behav_power*behav_f0), -behav_power)
cphase phase_dco vss 1n
* The deck holds phase_dco at 0 through the operating point with .ic; the resistor only
* gives the node a DC path and leaks 1e-21 of the phase a second.
rphase phase_dco vss 1e12

* TANK VOLTAGES
btp tp_drive vss v = behav_tank_cm + behav_tank_amp*(behav_carrier*sin(2*pi*v(phase_dco)) + 1 - behav_carrier)
btn tn_drive vss v = behav_tank_cm - behav_tank_amp*(behav_carrier*sin(2*pi*v(phase_dco)) + 1 - behav_carrier)
rtp tp_drive tp 1
rtn tn_drive tn 1
.ends dco

.subckt div2 ckp ckn ip in qp qn vbn vdd vss
bip ip_drive vss v = behav_div2_cm + behav_div2_amp*(behav_carrier*tanh(4*sin(pi*v(phase_dco))) + 1 - behav_carrier)
bin in_drive vss v = behav_div2_cm - behav_div2_amp*(behav_carrier*tanh(4*sin(pi*v(phase_dco))) + 1 - behav_carrier)
bqp qp_drive vss v = behav_div2_cm - behav_div2_amp*(behav_carrier*tanh(4*cos(pi*v(phase_dco))) + 1 - behav_carrier)
bqn qn_drive vss v = behav_div2_cm + behav_div2_amp*(behav_carrier*tanh(4*cos(pi*v(phase_dco))) + 1 - behav_carrier)
rip ip_drive ip 500
rin in_drive in 500
rqp qp_drive qp 500
rqn qn_drive qn 500
.ends div2

.subckt c2c inp inn out vbn vdd vss
bout out_drive vss v = v(vdd)*(0.5 + 0.5*tanh(behav_c2c_gain*(v(inp) - v(inn))))
rout out_drive out 500
.ends c2c

* The divider ignores ck and rstn and follows the oscillator phase, so its starting phase
* is set by behav_theta16 rather than by node presets.
.subckt tspc16 ck rstn out outb vdd vss
bout out_drive vss v = v(vdd)*(0.5 + 0.5*tanh(40*sin(2*pi*(v(phase_dco)/32 + behav_theta16))))
boutb outb_drive vss v = v(vdd)*(0.5 - 0.5*tanh(40*sin(2*pi*(v(phase_dco)/32 + behav_theta16))))
rout out_drive out 300
routb outb_drive outb 300
.ends tspc16
