* sg13g2_ebufn_2 disabled at A=0 TE_B=1 with Z held at 0 by its own source, as a bus holds it
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt
.option gmin=1e-15 abstol=1e-15
.temp 25

vhigh high 0 1.2
vvdd high vdd 0
vvss 0 vss 0
va 0 a 0
vte high te 0
vz 0 z 0

x1 z a te vdd vss sg13g2_ebufn_2

.control
set numdgt=12
op
print i(vvdd) i(vvss) i(va) i(vte) i(vz)
quit
.endc
.end
