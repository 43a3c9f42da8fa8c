* sg13g2_nor4_2 at A=1 B=C=D=0: PMOS stack, MP0 off, MP1 to MP3 on, Y at 0
.lib cornerMOSlv.lib mos_tt
.option gmin=1e-15 abstol=1e-15
.temp 25

vhigh high 0 1.2
vtop high top 0
vwell high well 0
vgate_a high gate_a 0
vgate_b 0 gate_b 0
vgate_c 0 gate_c 0
vgate_d 0 gate_d 0
vbottom 0 bottom 0

xmp0 net3 gate_a top well sg13_lv_pmos w=2.24u l=0.13u ng=2
xmp1 net2 gate_b net3 well sg13_lv_pmos w=2.24u l=0.13u ng=2
xmp2 net1 gate_c net2 well sg13_lv_pmos w=2.24u l=0.13u ng=2
xmp3 bottom gate_d net1 well sg13_lv_pmos w=2.24u l=0.13u ng=2

.control
set numdgt=12
op
print i(vtop) i(vwell) i(vgate_a) i(vgate_b) i(vgate_c) i(vgate_d) i(vbottom)
quit
.endc
.end
