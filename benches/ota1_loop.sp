ota1 loop gain in the p1 and p2 integrator networks
* The choppers are held in the crossed state, which they keep while chopping
* is off.
.param chstate=0
.include $ROOT/benches/ota1_loop_body.spice
.end
