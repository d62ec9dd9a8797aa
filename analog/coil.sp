.subckt coil tp tn vss
ls tp mid 1n
rs mid tn {25.1327e-9*1e9/coil_q}
cop tp subp 30f
rsp subp vss 400
con tn subn 30f
rsn subn vss 400
.ends coil
