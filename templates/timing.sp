* pisco timing deck
* model key @KEY@
.lib cornerMOSlv.lib mos_@PROCESS@
.include sg13g2_stdcell.spice
.option method=gear

vvdd vdd_pin 0 @VDD@
vvss vss_pin 0 0
@SOURCES@
x1 @PORTS@ @CELL@
cload @OUTPUT@ 0 1f

* Each edge of each point alters the input ramp and the load and runs its own transient from
* the operating point of the side state with the input at its level before the edge.
.control
option temp = @TEMP@
@POINTS@
quit
.endc
.end
