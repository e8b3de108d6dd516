* chopgen: chopper phases of OTA1 with the clock generator
.include $ROOT/spice/loads.spice

.param period=488.28125n delay=10n
.param chop_on={delay + 3.75*period} chop_clocks=7
.param chop_off={chop_on + chop_clocks*period}
.param sim_end={chop_off + 4*period}

* supplies
vddd vddd 0 {vdd}
vdda vdda 0 {vdd}
vmid mid 0 0.9

* clock through 50 Ohm with 1 ns edges
vck ck 0 pulse(0 {vdd} {delay} 1n 1n {period/2 - 1n} {period})
rck ck clk 50

* chop raised and lowered in mid-p2
vchop chop 0 pwl(0 0 {chop_on} 0 {chop_on + 1n} {vdd} {chop_off} {vdd} {chop_off + 1n} 0)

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
save clk chop p1 p2e p2eb ch ch_n chb chb_n
tran 1n $&sim_end 0 1n
rusage all > rusage.txt

* Measure the swaps
let half = 0.5 * supply
let low_level = 0.1 * supply
let high_level = 0.9 * supply
source $ROOT/benches/chop_swaps.ctl

* Stop when nothing could be timed
if (swaps eq 0) or (swaps_expected eq 0) or (partial_swaps gt 0)
  echo "chopgen: $&swaps swaps and $&partial_swaps partial swaps against $&swaps_expected expected, nothing to time"
  quit 1
end
let swap_count_error = swaps - swaps_expected
echo "gap_ns = $&gap_ns"
echo "swap_after_p2e_ns = $&swap_after_p2e_ns"
echo "p1_left_ns = $&p1_left_ns"
echo "before_p1_ns = $&before_p1_ns"
echo "swaps = $&swaps"
echo "swaps_expected = $&swaps_expected"
echo "swap_count_error = $&swap_count_error"
shell sh $ROOT/benches/cpu.sh
.endc
.end
