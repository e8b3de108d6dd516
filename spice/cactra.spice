* cactra

* Second-order single-bit modulator. The tester logic sits outside this level
* and drives short through its own buffers.
.subckt cactra vinp vinn refp refn clk short chop bitstream
+ vdda vssa vddd vssd vssq vdnw vsub

* bias and references
xbias refp refn cm cmi cmo ib1 ib2 vdda vssa vsub bias

* clocks
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb vddd vssd vsub clockgen
xchop clk p1 chop ch ch_n chb chb_n vddd vssd vsub p2 p2eb p1b chopgen
xsel bitstream p1 p2 short inen inenb tsten tstenb rpen rpenb rnen rnenb vddd vssd vsub dacsel

* integrators
xint1 vinp vinn refp refn cm cmi cmo y1p y1n
+ p1 p1b p2 p2b p1e p1eb p2e p2eb inen inenb tsten tstenb rpen rpenb rnen rnenb
+ ch ch_n chb chb_n ib1 vdda vssa vssq vdnw vsub integrator1
xint2 y1p y1n refp refn cm cmi cmo y2p y2n
+ p1 p1b p2 p2b p1e p1eb p2e p2eb rpen rpenb rnen rnenb
+ ib2 vdda vssa vsub integrator2

* quantizer
xcmp y2p y2n p1 cop con vddd vssd vsub comparator
xlat cop con bitstream db vddd vssd vsub srlatch

* well junctions of the drawn integrator1
xwell vssq vdnw vsub int1_wells

* estimated clock and logic routes
xwclk p1 p1b p1e p1eb p2 p2b p2e p2eb bitstream vsub clock_loads
xwch ch ch_n chb chb_n vsub chop_loads
.ends cactra
