* one pin capacitance window at a 1 ps step under trapezoidal integration, tt, 1.20 V, 25 C
* model key @KEY@
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.option gmin=1e-15

vvdd vdd 0 1.2
vpin @PIN@ 0 pwl(0 0 0.1n 0 1.1n 1.2 3.1n 1.2 4.1n 0 6.1n 0)
@SIDES@
x1 @NODES@ @CELL@

.control
option temp = 25
tran 1p 6.1n 0 1p
meas tran up integ i(vpin) from=0.1n to=3.1n
meas tran down integ i(vpin) from=3.1n to=6.1n
quit
.endc
.end
