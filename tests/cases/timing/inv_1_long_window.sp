* sg13g2_inv_1 at 0.174 ns and 0.039 pF, tt, 1.20 V, 25 C. Each input edge drives its own
* inverter in a 20 ns window, so each starts from the operating point of its own input level.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

vvdd vdd 0 1.2
* 0.174 ns from 20 to 80% is 0.29 ns from rail to rail, so each input crosses 0.6 V at 1.145 ns
va a 0 pwl(0 0 1n 0 1.29n 1.2 20n 1.2)
vb b 0 pwl(0 1.2 1n 1.2 1.29n 0 20n 0)
x1 ya a vdd 0 sg13g2_inv_1
x2 yb b vdd 0 sg13g2_inv_1
cla ya 0 39f
clb yb 0 39f

.control
option temp = 25
tran 1p 20n 0 1p
meas tran fall_at when v(ya)=0.6 fall=1
meas tran fall_upper when v(ya)=0.96 fall=1
meas tran fall_lower when v(ya)=0.24 fall=1
meas tran rise_at when v(yb)=0.6 rise=1
meas tran rise_lower when v(yb)=0.24 rise=1
meas tran rise_upper when v(yb)=0.96 rise=1
meas tran low_end find v(ya) at=20n
meas tran high_end find v(yb) at=20n
quit
.endc
.end
