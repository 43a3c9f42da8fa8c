* off NMOS, drain at VDD, gate, source and bulk at 0
.lib cornerMOSlv.lib mos_tt
.option gmin=1e-15 abstol=1e-15
.temp 25

vhigh high 0 1.2
vdrain high drain 0
vgate 0 gate 0
vsource 0 source 0
vbulk 0 bulk 0

xmn drain gate source bulk sg13_lv_nmos w=1.48u l=0.13u ng=2

.control
set numdgt=12
op
print i(vdrain) i(vgate) i(vsource) i(vbulk)
quit
.endc
.end
