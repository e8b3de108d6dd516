* Defined start of the drift fixture

* The operating point leaves both OTAs' outputs near vdda and their summing
* nodes near ground, because neither the switched-capacitor common-mode
* feedback nor the summing nodes have a DC path. From there the summing
* nodes' common mode is pulled back to cmi only by charge sharing with Cs1,
* through the 1.1 MOhm divider of cmi, and it settles with a time constant
* of about 18 clocks. The transient therefore starts with each output at
* cmo, each summing node at cmi and each cmfb at its own OTA's vbcm, all
* taken from the operating point of the same run. The top plates are left
* free, because they are joined to the summing nodes at t = 0 and the
* operating point does not converge with both held.
* Every drift window begins this many clocks after the start.
.param settle=6
.csparam settle_clocks={settle}

.param start_out=0.9 start_sum=0.9 start_cmfb1=0.5 start_cmfb2=0.5
.ic v(y1p)={start_out} v(y1n)={start_out} v(xint1.sp)={start_sum} v(xint1.sn)={start_sum}
+ v(xint1.cmfb)={start_cmfb1}
.ic v(y2p)={start_out} v(y2n)={start_out} v(xint2.sp)={start_sum} v(xint2.sn)={start_sum}
+ v(xint2.cmfb)={start_cmfb2}

* Allow the held operating point more iterations. At ss_hot sample 2 it
* fails at the default limit. Which stepping converges moves with the
* netlist: the older gmin and source stepping (gminsteps=50 srcsteps=50)
* converged at ss_hot on the redrawn core where the dynamic stepping failed,
* and failed at ff_cold once the bias NMOS left the substrate, where the
* dynamic stepping converges at every corner and sample (design failures,
* Held start at ss_hot on the redrawn core). When both fail, ngspice falls
* back to a transient operating point that ignores the held nodes, and the
* start check stops the run.
.option itl1=1000

.control
set num_threads=1

* Take the common modes from the operating point
op
rusage all > rusage_op.txt
let start_out = v(cmo)
let start_sum = v(cmi)
let start_cmfb1 = v(xint1.vbcm)
let start_cmfb2 = v(xint2.vbcm)
set start_out = "$&start_out"
set start_sum = "$&start_sum"
set start_cmfb1 = "$&start_cmfb1"
alterparam start_out = $start_out
alterparam start_sum = $start_sum
alterparam start_cmfb1 = $start_cmfb1
alterparam start_cmfb2 = $&start_cmfb2
reset
.endc
