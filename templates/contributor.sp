* pisco contributor deck
* model key @KEY@
.lib cornerMOSlv.lib mos_@PROCESS@
.option gmin=1e-15 abstol=1e-15

vsup sup 0 @VSTART@
@SOURCES@
@DEVICES@

* no analysis card outside .control: batch mode would run it again after the loop
.control
foreach temp_c @TEMPS@
  option temp = $temp_c
  dc vsup @VSTART@ @VSTOP@ @VSTEP@
@MEASURES@
  destroy all
end
quit
.endc
.end
