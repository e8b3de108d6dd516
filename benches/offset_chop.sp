* offset_chop: integrator1 drift with shorted inputs and OTA1 chopped
* The window holds an even count of clocks, so the chopped offset of OTA1
* cancels in it and what stays is the part that no chopper encloses.
.param vlive=0 tst=0 asub=0 tsub=0 chop=1
.include $ROOT/benches/int1_chopgen.spice
.include $ROOT/benches/offset_drift.spice
.end
