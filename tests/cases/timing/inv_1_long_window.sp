* sg13g2_inv_1 at 0.174 ns and 0.039 pF, one 20 ns window per edge, tt, 1.20 V, 25 C
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

vvdd vdd 0 1.2
* 0.174 ns from 20 to 80% is 0.29 ns from rail to rail, so the input crosses 0.6 V at 1.145 ns
* and at 21.145 ns
va a 0 pwl(0 0 1n 0 1.29n 1.2 21n 1.2 21.29n 0 41n 0)
x1 y a vdd 0 sg13g2_inv_1
cload y 0 39f

.control
option temp = 25
tran 1p 41n 0 1p
meas tran fall_at when v(y)=0.6 fall=1
meas tran fall_upper when v(y)=0.96 fall=1
meas tran fall_lower when v(y)=0.24 fall=1
meas tran rise_at when v(y)=0.6 rise=1
meas tran rise_lower when v(y)=0.24 rise=1
meas tran rise_upper when v(y)=0.96 rise=1
meas tran low_end find v(y) at=21n
meas tran high_end find v(y) at=41n
quit
.endc
.end
