* pisco iddq reference deck
* model key @KEY@
.lib cornerMOSlv.lib mos_@PROCESS@
.include sg13g2_stdcell.spice
.option gmin=1e-15 abstol=1e-15

* every source sits with its + node on the cell, so i(v) is the current leaving the cell
vvdd vdd_pin 0 @VDD@
vvss vss_pin 0 0
@INPUT_SOURCES@
x1 @PORTS@ @CELL@

.control
set numdgt=10
@BLOCKS@
quit
.endc
.end
