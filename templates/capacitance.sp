* pisco pin capacitance deck
* model key @KEY@
.lib cornerMOSlv.lib mos_@PROCESS@
.include sg13g2_stdcell.spice
.option gmin=1e-15

* every input source sits with its + node on the pin, so -i(v) is the current into the cell
vvdd vdd_pin 0 @VDD@
vvss vss_pin 0 0
@SOURCES@
x1 @PORTS@ @CELL@

* every analysis stays inside .control, so that each block of output belongs to one measure set
.control
option temp = @TEMP@
tran @STEP@ @STOP@
@MEASURES@
quit
.endc
.end
