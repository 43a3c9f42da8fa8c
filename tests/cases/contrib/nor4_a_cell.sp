* sg13g2_nor4_2 at A=1 B=C=D=0: whole cell from the kit SPICE netlist, Y open
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt
.option gmin=1e-15 abstol=1e-15
.temp 25

vhigh high 0 1.2
vvdd high vdd 0
vvss 0 vss 0
va high a 0
vb 0 b 0
vc 0 c 0
vd 0 d 0

x1 y a b c d vdd vss sg13g2_nor4_2

.control
set numdgt=12
op
print i(vvdd) i(vvss) i(va) i(vb) i(vc) i(vd)
quit
.endc
.end
