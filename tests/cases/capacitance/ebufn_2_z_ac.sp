* sg13g2_ebufn_2 output Z with TE_B high, small-signal capacitance at each bias, tt, 1.20 V, 25 C
* model key @KEY@
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.option gmin=1e-15

vvdd vdd 0 1.2
va a 0 dc @A@
vte_b te_b 0 dc 1.2
vz z 0 dc 0 ac 1
x1 z a te_b vdd 0 sg13g2_ebufn_2

.control
option temp = 25
foreach bias @BIASES@
  alter vz dc = $bias
  ac lin 1 @FREQ@ @FREQ@
  let c = imag(-i(vz)) / (2 * pi * @FREQ@)
  echo point $bias $&c
  destroy all
end
quit
.endc
.end
