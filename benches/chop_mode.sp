* chop_mode: chop changed just before p2e falls, and pulses shorter than a clock
.include $ROOT/spice/loads.spice

.param period=488.28125n delay=10n lead=1n
.param sim_end={delay + 22*period}

* supplies
vddd vddd 0 {vdd}
vdda vdda 0 {vdd}
vmid mid 0 0.9

* clock through 50 Ohm with 1 ns edges
vck ck 0 pulse(0 {vdd} {delay} 1n 1n {period/2 - 1n} {period})
rck ck clk 50

* chop on from clock 3 to clock 8, then a pulse across clock 13 and one between clocks 17 and 18
* Every edge at lead after the clock's edge falls just before p2e falls.
vchop chop 0 pwl(0 0
+ {delay + 3*period + lead} 0 {delay + 3*period + lead + 0.1n} {vdd}
+ {delay + 8*period + lead} {vdd} {delay + 8*period + lead + 0.1n} 0
+ {delay + 12.6*period} 0 {delay + 12.6*period + 0.1n} {vdd}
+ {delay + 13*period + lead} {vdd} {delay + 13*period + lead + 0.1n} 0
+ {delay + 17*period + lead} 0 {delay + 17*period + lead + 0.1n} {vdd}
+ {delay + 17.9*period + lead} {vdd} {delay + 17.9*period + lead + 0.1n} 0)

* clock generator
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb vddd 0 0 clockgen
xwclk p1 p1b p1e p1eb p2 p2b p2e p2eb 0 0 clock_loads

* switches of the modulator on the clock phases
xtop1p mid mid p1e p1eb 0 vdda tg_top
xtop1n mid mid p1e p1eb 0 vdda tg_top
xtop2p mid mid p2e p2eb 0 vdda tg_top
xtop2n mid mid p2e p2eb 0 vdda tg_top
xtop21p mid mid p1e p1eb 0 vdda tg_top
xtop21n mid mid p1e p1eb 0 vdda tg_top
xtop22p mid mid p2e p2eb 0 vdda tg_top
xtop22n mid mid p2e p2eb 0 vdda tg_top
xsmp mid mid p1 p1b 0 vdda tg_sample
xsmn mid mid p1 p1b 0 vdda tg_sample
xdcp mid mid p1 p1b 0 vdda tg_sample
xdcn mid mid p1 p1b 0 vdda tg_sample
xcmp mid mid p2 p2b 0 vdda tg_sample
xcmn mid mid p2 p2b 0 vdda tg_sample
xcmfb1 mid mid mid mid mid p1 p1b p2 p2b vdda 0 0 vdda cmfb1
xcmfb2 mid mid mid mid mid p1 p1b p2 p2b vdda 0 0 cmfb2
xsel 0 p1 p2 0 inen inenb tsten tstenb rpen rpenb rnen rnenb vddd 0 0 dacsel

* chopper clock and both choppers, terminals at mid-supply
xdut clk p1 chop ch ch_n chb chb_n vddd 0 0 p2 p2eb p1b chopgen
xchin mid mid mid mid ch ch_n chb chb_n 0 vdda chopper_in
xchout mid mid mid mid ch ch_n chb chb_n 0 vdda chopper_out
xwchop ch ch_n chb chb_n 0 chop_loads

.option klu
.csparam supply={vdd}
.csparam period={period}
.csparam clock_start={delay}
.csparam count_from={delay + 2.5*period}
.csparam sim_end={sim_end}

.control
set num_threads=1
let half = 0.5 * supply
let low_level = 0.1 * supply
let high_level = 0.9 * supply

* Find where p2e begins to fall after the clock's edge at this corner
save clk p2e
tran 1n 1.2u 0 1n
let edge_from = clock_start + 2*period - 0.25*period
meas tran clock_edge when v(clk)=$&half rise=1 td=$&edge_from > /dev/null
meas tran p2e_falls when v(p2e)=$&high_level fall=1 td=$&edge_from > /dev/null
let lead = p2e_falls - (clock_start + 2*period) - 0.2e-9
let chop_lead = (p2e_falls - clock_edge - 0.2e-9) * 1e9
set chop_lead_ns = "$&chop_lead"
if lead lt 0.6e-9
  echo "chop_mode: p2e falls $chop_lead_ns ns after the clock, too close to place chop"
  quit 1
end

* Place every chop edge just before p2e falls, and run
alterparam lead = $&lead
reset
save clk chop p1 p2e p2eb ch ch_n chb chb_n
tran 1n $&sim_end 0 1n
rusage all > rusage.txt

* Measure the swaps
source $ROOT/benches/chop_swaps.ctl
if (swaps eq 0) or (swaps_expected eq 0)
  echo "chop_mode: $&swaps swaps against $&swaps_expected expected, nothing to time"
  quit 1
end
let swap_count_error = swaps - swaps_expected
echo "chop_lead_ns = $chop_lead_ns"
echo "swaps = $&swaps"
echo "swaps_expected = $&swaps_expected"
echo "swap_count_error = $&swap_count_error"
echo "swaps_in_p2 = $&swaps_in_p2"
echo "doubled_swaps = $&doubled_swaps"
echo "partial_swaps = $&partial_swaps"
echo "gap_ns = $&gap_ns"
echo "swap_after_p2e_ns = $&swap_after_p2e_ns"
echo "p1_left_ns = $&p1_left_ns"
shell sh $ROOT/benches/cpu.sh
.endc
.end
