ota1 loop gain in the p1 and p2 networks, choppers in the straight state
.param chstate=1
.include $ROOT/benches/ota1_loop_body.spice
.end
