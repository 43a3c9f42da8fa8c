* pisco contributor deck
* model key @KEY@
.lib cornerMOSlv.lib mos_@PROCESS@
.option gmin=1e-15 abstol=1e-15

vsup sup 0 @VSTART@
@SOURCES@
@DEVICES@

* every analysis stays inside .control, so that each output block belongs to one temperature
.control
set nobreak
set numdgt=10
foreach temp_c @TEMPS@
  option temp = $temp_c
  dc vsup @VSTART@ @VSTOP@ @VSTEP@
  set width=@WIDTH@
  print @CURRENTS@
  destroy all
end
quit
.endc
.end
