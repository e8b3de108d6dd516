* Leaf netlists around integrator1

* The drawn-core configuration lists integrator1 alone, so the substrate deck
* brings the other blocks' netlists itself. Where a block is a listed cell,
* signoff drops these copies.
.include $ROOT/build/bias.spice
.include $ROOT/build/clockgen.spice
.include $ROOT/build/dacsel.spice
.include $ROOT/build/tg_sample.spice
.include $ROOT/build/tg_top.spice
.include $ROOT/build/caps2.spice
.include $ROOT/build/ota2.spice
.include $ROOT/build/cmfb2.spice
