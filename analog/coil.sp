.subckt coil tp tn vss
ls tp mid 1n                 $ differential inductance: 1.58 pF resonates at 4 GHz
rs mid tn {25.133/coil_q}    $ 2*pi*4 GHz*1 nH/coil_q, 2.3 ohm at Q = 11

* SUBSTRATE PATH AT EACH END
* Half the winding's oxide capacitance to the substrate (about 8,500 um2 of TopMetal2 at
* 3.5 aF/um2) in series with the spreading resistance of the lightly doped substrate under it.
* Together the two ends cost the tank about 3% of its Q at 4 GHz.
cop tp subp 30f
rsp subp vss 400
con tn subn 30f
rsn subn vss 400
.ends coil
