* Forced time points

* Each pulse source sits on a node of its own and only gives ngspice four
* breakpoints a clock. The rise sources cover the clock generator's delay from
* the rising clock edge to p1, the decide sources cover the comparator's
* decision as p1 rises, the settle sources cover the end of p1, from the
* fall of p1e to the fall of p1, and the reset sources the comparator's reset
* that follows. The benches move the windows to the clock
* generator's own edges at each corner before the run, and spread the
* rise_points and settle_points breakpoints evenly over their windows.
.param decide_step=0.5n
.param decide_from=10.5n rise_step=1n settle_from=0.5n settle_step=0.25n
.csparam rise_points=8
.csparam settle_points=12

* clock generator delay
vrise0 rise0 0 pulse(0 1 {delay + 1n} {rise_step} {rise_step} {rise_step} {period})
vrise1 rise1 0 pulse(0 1 {delay + 1n + 4*rise_step} {rise_step} {rise_step} {rise_step} {period})

* decision
vdecide0 decide0 0 pulse(0 1 {delay + decide_from} {decide_step} {decide_step} {decide_step} {period})
vdecide1 decide1 0 pulse(0 1 {delay + decide_from + 4*decide_step} {decide_step} {decide_step} {decide_step} {period})

* end of p1
vsettle0 settle0 0 pulse(0 1 {delay + period/2 + settle_from} {settle_step} {settle_step} {settle_step} {period})
vsettle1 settle1 0 pulse(0 1 {delay + period/2 + settle_from + 4*settle_step} {settle_step} {settle_step} {settle_step} {period})
vsettle2 settle2 0 pulse(0 1 {delay + period/2 + settle_from + 8*settle_step} {settle_step} {settle_step} {settle_step} {period})

* comparator reset after p1
* A step of 0.84 ns about 4.5 ns after p1 fell flipped the SR latch in one
* outside-short run, so eight more points follow the end of p1, 1 ns apart.
vreset0 reset0 0 pulse(0 1 {delay + period/2 + settle_from + 12*settle_step} 1n 1n 1n {period})
vreset1 reset1 0 pulse(0 1 {delay + period/2 + settle_from + 12*settle_step + 4n} 1n 1n 1n {period})
