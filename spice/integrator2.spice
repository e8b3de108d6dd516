* integrator2

* Second integrator, Cs2 = 250 fF, Cd2 = 125 fF and Ci2 = 1 pF per side.
.subckt integrator2 y1p y1n refp refn cm cmi cmo outp outn
+ p1 p1b p2 p2b p1e p1eb p2e p2eb rpen rpenb rnen rnenb
+ ib vdda vssa vsub

* y1 sampling switches
xsmp y1p bp p1 p1b vsub vdda tg_sample
xsmn y1n bn p1 p1b vsub vdda tg_sample
xcmp cm bp p2 p2b vsub vdda tg_sample
xcmn cm bn p2 p2b vsub vdda tg_sample

* feedback switches
xdcp cm dp p1 p1b vsub vdda tg_sample
xdcn cm dn p1 p1b vsub vdda tg_sample
xrpp refp dp rpen rpenb vsub vdda tg_sample
xrpn refn dn rpen rpenb vsub vdda tg_sample
xrnp refn dp rnen rnenb vsub vdda tg_sample
xrnn refp dn rnen rnenb vsub vdda tg_sample

* top-plate switches
* Each side's sampling capacitor feeds the opposite summing node, whose Ci
* goes to the same side's output, so y = outp - outn follows the input.
* Cs2 and Cd2 share one top plate on each side.
xtop1p tp cmi p1e p1eb vsub vdda tg_top
xtop1n tn cmi p1e p1eb vsub vdda tg_top
xtop2p tp sn p2e p2eb vsub vdda tg_top
xtop2n tn sp p2e p2eb vsub vdda tg_top

* capacitor arrays
xcaps tp bp tn bn tp dp tn dn sp outn sn outp vsub caps2

* amplifier and common-mode feedback
xota sp sn outp outn cmfb vbcm ib vdda vssa vsub ota2
xcmfb outp outn cmfb vbcm cmo p1 p1b p2 p2b vdda vssa vsub cmfb2

* estimated wires
xwota sp sn outp outn vsub int2_loads
xwcap tp tn bp bn dp dn vsub int2_plates
.ends integrator2
