* integrator1

* First integrator with its sampling switches, Cs1 = 2 pF and Ci1 = 8 pF per
* side. Every NMOS sits in the isolated p-well (body vssq) and every PMOS has
* its body on vdnw, so no device of this level has the substrate as its body.
.subckt integrator1 vinp vinn refp refn cm cmi cmo outp outn
+ p1 p1b p2 p2b p1e p1eb p2e p2eb inen inenb tsten tstenb rpen rpenb rnen rnenb
+ ch ch_n chb chb_n ib vdda vssa vssq vdnw vsub

* input and test switches
xinp vinp bp inen inenb vssq vdnw tg_sample
xinn vinn bn inen inenb vssq vdnw tg_sample
xtstp cm bp tsten tstenb vssq vdnw tg_sample
xtstn cm bn tsten tstenb vssq vdnw tg_sample

* reference switches
xrpp refp bp rpen rpenb vssq vdnw tg_sample
xrpn refn bn rpen rpenb vssq vdnw tg_sample
xrnp refn bp rnen rnenb vssq vdnw tg_sample
xrnn refp bn rnen rnenb vssq vdnw tg_sample

* top-plate switches
* Each side's sampling capacitor feeds the opposite summing node, whose Ci
* goes to the same side's output, so y = outp - outn follows the input.
xtop1p tp cmi p1e p1eb vssq vdnw tg_top
xtop1n tn cmi p1e p1eb vssq vdnw tg_top
xtop2p tp sn p2e p2eb vssq vdnw tg_top
xtop2n tn sp p2e p2eb vssq vdnw tg_top

* capacitor arrays
xcaps tp bp tn bn sp outn sn outp vssq caps1

* amplifier between its choppers
* Both choppers swap together, so the loop keeps its sign and OTA1's offset
* and flicker noise leave at fs/2. The output chopper sits at the outputs,
* so that the folded cascode's sources and sinks are chopped too.
xchin sp sn gp gn ch ch_n chb chb_n vssq vdnw chopper_in
xota gp gn oa ob cmfb vbcm ib vdda vssa vssq vdnw ota1
xchout oa ob outp outn ch ch_n chb chb_n vssq vdnw chopper_out

* common-mode feedback
xcmfb outp outn cmfb vbcm cmo p1 p1b p2 p2b vdda vssa vssq vdnw cmfb1
.ends integrator1
