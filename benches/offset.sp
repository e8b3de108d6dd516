* offset: integrator1 drift with shorted inputs
.param vlive=0 tst=0 asub=0 tsub=0 chop=0
.include $ROOT/benches/offset_drift.spice
.end
