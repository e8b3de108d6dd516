* offset: integrator1 drift with shorted inputs
.param vlive=0 tst=0 asub=0 tsub=0
.include $ROOT/benches/int1_chop_held.spice
.include $ROOT/benches/offset_drift.spice
.end
