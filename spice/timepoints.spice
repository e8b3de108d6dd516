* Forced time points

* Each pulse source sits on a node of its own and only gives ngspice four
* breakpoints a clock. The decide sources cover the comparator's decision after
* p1 rises, and the settle sources cover the end of p1, from the fall of p1e
* to the fall of p1. The benches move both windows to the clock generator's
* own edges at each corner before the run, and spread the settle_points
* settle breakpoints evenly over the end of p1.
.param decide_step=0.5n
.param decide_from=10.5n settle_from=0.5n settle_step=0.25n
.csparam settle_points=12

* decision
vdecide0 decide0 0 pulse(0 1 {delay + decide_from} {decide_step} {decide_step} {decide_step} {period})
vdecide1 decide1 0 pulse(0 1 {delay + decide_from + 4*decide_step} {decide_step} {decide_step} {decide_step} {period})
vdecide2 decide2 0 pulse(0 1 {delay + decide_from + 8*decide_step} {decide_step} {decide_step} {decide_step} {period})

* end of p1
vsettle0 settle0 0 pulse(0 1 {delay + period/2 + settle_from} {settle_step} {settle_step} {settle_step} {period})
vsettle1 settle1 0 pulse(0 1 {delay + period/2 + settle_from + 4*settle_step} {settle_step} {settle_step} {settle_step} {period})
vsettle2 settle2 0 pulse(0 1 {delay + period/2 + settle_from + 8*settle_step} {settle_step} {settle_step} {settle_step} {period})
