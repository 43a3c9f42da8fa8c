* sg13g2_nor4_2 pin B at one side state, tt, 1.20 V, 25 C
* model key @KEY@
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.option gmin=1e-15

vvdd vdd 0 1.2
va a 0 dc @A@
vb b 0 pwl(0 0 0.1n 0 1.1n 1.2 3.1n 1.2 4.1n 0 6.1n 0)
vc c 0 dc @C@
vd d 0 dc @D@
x1 y a b c d vdd 0 sg13g2_nor4_2

.control
option temp = 25
tran 10p 6.1n
meas tran up integ i(vb) from=0.1n to=3.1n
meas tran down integ i(vb) from=3.1n to=6.1n
quit
.endc
.end
