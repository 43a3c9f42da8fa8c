* sg13g2_ebufn_2 disabled (TE_B=1) with Z floating, held at 0 and held at 1
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.option gmin=1e-15 abstol=1e-15
vvdd vdd 0 1.2
vvss vss 0 0
va a 0 0
vte te 0 1.2
vz z 0 0
x1 zc a te vdd vss sg13g2_ebufn_2
rz zc z 1e15
.control
set numdgt=6
foreach tc 25 125
option temp = $tc
foreach av 0 1.2
alter va dc = $av
* Z floats behind 1e15 ohm, then is held through 1 mohm
alter rz resistance = 1e15
op
echo float T=$tc A=$av
print i(vvdd) i(vvss) i(va) i(vte) i(vz) v(zc)
destroy all
alter rz resistance = 1e-3
alter vz dc = 0
op
echo z0 T=$tc A=$av
print i(vvdd) i(vvss) i(va) i(vte) i(vz)
destroy all
alter vz dc = 1.2
op
echo z1 T=$tc A=$av
print i(vvdd) i(vvss) i(va) i(vte) i(vz)
destroy all
end
end
.endc
.end
