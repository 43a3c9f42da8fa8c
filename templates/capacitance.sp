* pisco pin capacitance deck
* model key @KEY@
.lib cornerMOSlv.lib mos_@PROCESS@
.include sg13g2_stdcell.spice
.option gmin=1e-15 method=gear

* every input source sits with its + node on the pin, so -i(v) is the current into the cell
vvdd vdd_pin 0 @VDD@
vvss vss_pin 0 0
@SOURCES@
x1 @PORTS@ @CELL@

* Every analysis stays inside .control, so that each block of output belongs to one measure
* set. Each window alters every input source and runs its own transient, which starts from the
* operating point of its side state, because in one long transient the floating nodes of a
* PMOS stack carry charge from one window into the next.
.control
option temp = @TEMP@
@WINDOWS@
quit
.endc
.end
