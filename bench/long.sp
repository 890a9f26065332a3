* long: 4096 clocks of the whole modulator at zero input, with the bit path

.include netlist.spice
.param fs=0
.param testlevel=0
.include modulator.spice
.include bitreg.spice

.options method=gear

.control
save v(dout)
tran 10n 1600.25u
rusage all

* a run that stops early prints no clock count
let last = length(time) - 1
if time[last] < 1600u
  echo "error: the transient stopped early at $&time[$&last] s"
else
  let clocks = floor(time[last]/390.625n)
  print clocks
end
set wr_singlescale
set wr_vecnames
wrdata bits.txt v(dout)
.endc

.end
