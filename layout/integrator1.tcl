# Integrator1 layout

units microns
snap internal
drc off
load integrator1 -silent
select top cell

# Round to the 5 nm grid
proc g {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [g [expr {min($x0, $x1)}]] [g [expr {min($y0, $y1)}]] \
        [g [expr {max($x0, $x1)}]] [g [expr {max($y0, $y1)}]]
    paint $layer
}

# Draw a contact box centred on a point
proc cut {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc frame {layer x0 y0 x1 y1 width} {
    rect $layer $x0 $y0 $x1 [expr {$y0 + $width}]
    rect $layer $x0 [expr {$y1 - $width}] $x1 $y1
    rect $layer $x0 $y0 [expr {$x0 + $width}] $y1
    rect $layer [expr {$x1 - $width}] $y0 $x1 $y1
}

# Draw a 1 um tap ring with contacts up to metal1
proc tapring {x0 y0 x1 y1 diff contact} {
    frame $diff $x0 $y0 $x1 $y1 1.0
    frame $contact [expr {$x0 + 0.3}] [expr {$y0 + 0.3}] [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] 0.4
    frame li $x0 $y0 $x1 $y1 1.0
    frame mcon [expr {$x0 + 0.3}] [expr {$y0 + 0.3}] [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] 0.4
    frame m1 $x0 $y0 $x1 $y1 1.0
}

proc tapbar {x0 y0 x1 y1 diff contact} {
    rect $diff $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.3}] [expr {$y0 + 0.3}] [expr {$x1 - 0.3}] [expr {$y1 - 0.3}]
    rect li $x0 $y0 $x1 $y1
    rect mcon [expr {$x0 + 0.3}] [expr {$y0 + 0.3}] [expr {$x1 - 0.3}] [expr {$y1 - 0.3}]
    rect m1 $x0 $y0 $x1 $y1
}

proc tag {name layer x y} {
    box [g $x] [g $y] [g $x] [g $y]
    label $name c $layer
}

# Place a kit cell with its lower left corner at a point
set prototypes [dict create]
proc kitcell {name device parameters x y} {
    global prototypes
    set key "$device $parameters"
    box [g $x] [g $y] [g $x] [g $y]
    if {[dict exists $prototypes $key]} {
        getcell [dict get $prototypes $key]
        identify $name
    } else {
        set before [cellname list children integrator1]
        eval magic::gencell sky130::$device $name $parameters
        foreach cell [cellname list children integrator1] {
            if {[lsearch -exact $before $cell] < 0} {
                dict set prototypes $key $cell
            }
        }
    }
    select top cell
}

# Collect the vertical drops to the channel tracks
# Every via2 and via3 that has room is drawn 0.8 um long for two cuts
# (Chapter 4, Layout Hardening Techniques, section 4.4).
set drops [list]
proc drop {channel net x y} {
    global drops
    lappend drops [list $channel $net $x $y]
}

# Devices
# Columns: instance, device, finger width, length, fingers, A (even stripes),
# gate, B (odd stripes). The kit generator takes the width of one finger.
array set mos {
    inp_n   {nfet_01v8_lvt 4 0.15 1 vinp inen bp}
    inn_n   {nfet_01v8_lvt 4 0.15 1 vinn inen bn}
    tstp_n  {nfet_01v8_lvt 4 0.15 1 cm tsten bp}
    tstn_n  {nfet_01v8_lvt 4 0.15 1 cm tsten bn}
    rpp_n   {nfet_01v8_lvt 4 0.15 1 refp rpen bp}
    rpn_n   {nfet_01v8_lvt 4 0.15 1 refn rpen bn}
    rnp_n   {nfet_01v8_lvt 4 0.15 1 refn rnen bp}
    rnn_n   {nfet_01v8_lvt 4 0.15 1 refp rnen bn}
    top1p_n {nfet_01v8_lvt 2 0.15 1 tp p1e cmi}
    top1n_n {nfet_01v8_lvt 2 0.15 1 tn p1e cmi}
    top2p_n {nfet_01v8_lvt 2 0.15 1 tp p2e sn}
    top2n_n {nfet_01v8_lvt 2 0.15 1 tn p2e sp}
    s1p_n   {nfet_01v8_lvt 1 0.15 1 outp p1 botp}
    s2p_n   {nfet_01v8_lvt 1 0.15 1 cmo p2 botp}
    s3p_n   {nfet_01v8_lvt 1 0.15 1 cmfb p1 topp}
    s4p_n   {nfet_01v8_lvt 1 0.15 1 vbcm p2 topp}
    s1n_n   {nfet_01v8_lvt 1 0.15 1 outn p1 botn}
    s2n_n   {nfet_01v8_lvt 1 0.15 1 cmo p2 botn}
    s3n_n   {nfet_01v8_lvt 1 0.15 1 cmfb p1 topn}
    s4n_n   {nfet_01v8_lvt 1 0.15 1 vbcm p2 topn}
    mn4     {nfet_01v8_lvt 5 4 1 vbpc ib vssa}
    mn2     {nfet_01v8_lvt 12.5 4 1 vbcm vbcm vssa}
    mn3b    {nfet_01v8_lvt 7.5 0.7 1 vbnc vbnc nbias}
    minp_a  {nfet_01v8_lvt 8 2 4 tail gp foldn}
    minp_b  {nfet_01v8_lvt 8 2 4 tail gp foldn}
    minn_a  {nfet_01v8_lvt 8 2 4 tail gn foldp}
    minn_b  {nfet_01v8_lvt 8 2 4 tail gn foldp}
    mncp    {nfet_01v8_lvt 6 0.7 8 sinkp vbnc oa}
    mncn    {nfet_01v8_lvt 6 0.7 8 sinkn vbnc ob}
    mb0     {nfet_01v8_lvt 10 4 1 ib ib vssa}
    mn1     {nfet_01v8_lvt 5 4 1 vbp ib vssa}
    mn3a    {nfet_01v8_lvt 1.6 4 1 nbias vbnc vssa}
    mt_a    {nfet_01v8_lvt 8 4 4 vssa ib tail}
    mt_b    {nfet_01v8_lvt 8 4 4 vssa ib tail}
    msp     {nfet_01v8_lvt 10 4 8 vssa cmfb sinkp}
    msn     {nfet_01v8_lvt 10 4 8 vssa cmfb sinkn}
    inp_p   {pfet_01v8_lvt 4 0.35 2 vinp inenb bp}
    inn_p   {pfet_01v8_lvt 4 0.35 2 vinn inenb bn}
    tstp_p  {pfet_01v8_lvt 4 0.35 2 cm tstenb bp}
    tstn_p  {pfet_01v8_lvt 4 0.35 2 cm tstenb bn}
    rpp_p   {pfet_01v8_lvt 4 0.35 2 refp rpenb bp}
    rpn_p   {pfet_01v8_lvt 4 0.35 2 refn rpenb bn}
    rnp_p   {pfet_01v8_lvt 4 0.35 2 refn rnenb bp}
    rnn_p   {pfet_01v8_lvt 4 0.35 2 refp rnenb bn}
    top1p_p {pfet_01v8_lvt 4 0.35 1 tp p1eb cmi}
    top1n_p {pfet_01v8_lvt 4 0.35 1 tn p1eb cmi}
    top2p_p {pfet_01v8_lvt 4 0.35 1 tp p2eb sn}
    top2n_p {pfet_01v8_lvt 4 0.35 1 tn p2eb sp}
    s1p_p   {pfet_01v8_lvt 1 0.35 1 outp p1b botp}
    s2p_p   {pfet_01v8_lvt 1 0.35 1 cmo p2b botp}
    s3p_p   {pfet_01v8_lvt 1 0.35 1 cmfb p1b topp}
    s4p_p   {pfet_01v8_lvt 1 0.35 1 vbcm p2b topp}
    s1n_p   {pfet_01v8_lvt 1 0.35 1 outn p1b botn}
    s2n_p   {pfet_01v8_lvt 1 0.35 1 cmo p2b botn}
    s3n_p   {pfet_01v8_lvt 1 0.35 1 cmfb p1b topn}
    s4n_p   {pfet_01v8_lvt 1 0.35 1 vbcm p2b topn}
    mp1     {pfet_01v8 25 2 1 vbp vbp vdda}
    mp2     {pfet_01v8 25 2 1 vbcm vbp vdda}
    mp3     {pfet_01v8 25 2 1 vbnc vbp vdda}
    mp4a    {pfet_01v8 1.5 1 1 pbias vbpc vdda}
    mp4b    {pfet_01v8 10 0.7 1 vbpc vbpc pbias}
    mtp     {pfet_01v8 10 2 32 vdda vbp foldp}
    mtn     {pfet_01v8 10 2 32 vdda vbp foldn}
    mcp     {pfet_01v8 8 0.7 8 foldp vbpc oa}
    mcn     {pfet_01v8 8 0.7 8 foldn vbpc ob}
    chin_a_n  {nfet_01v8_lvt 8 0.15 1 sp ch gp}
    chin_b_n  {nfet_01v8_lvt 8 0.15 1 sn ch gn}
    chin_c_n  {nfet_01v8_lvt 8 0.15 1 sp chb gn}
    chin_d_n  {nfet_01v8_lvt 8 0.15 1 sn chb gp}
    chin_a_p  {pfet_01v8_lvt 4 0.35 1 sp ch_n gp}
    chin_b_p  {pfet_01v8_lvt 4 0.35 1 sn ch_n gn}
    chin_c_p  {pfet_01v8_lvt 4 0.35 1 sp chb_n gn}
    chin_d_p  {pfet_01v8_lvt 4 0.35 1 sn chb_n gp}
    chout_a_n {nfet_01v8_lvt 4 0.15 1 oa ch outp}
    chout_b_n {nfet_01v8_lvt 4 0.15 1 ob ch outn}
    chout_c_n {nfet_01v8_lvt 4 0.15 1 oa chb outn}
    chout_d_n {nfet_01v8_lvt 4 0.15 1 ob chb outp}
    chout_a_p {pfet_01v8_lvt 8 0.35 1 oa ch_n outp}
    chout_b_p {pfet_01v8_lvt 8 0.35 1 ob ch_n outn}
    chout_c_p {pfet_01v8_lvt 8 0.35 1 oa chb_n outn}
    chout_d_p {pfet_01v8_lvt 8 0.35 1 ob chb_n outp}
}

# Rows as mirrored pairs from the axis outwards
# The input pair takes the inner four places as A B B A, so the halves of
# XMINP and XMINN share one centroid on the axis (Chapter 4, MOSFET Layout
# Design, section 4.1). Each chopper sits beside the OTA1 devices that it
# serves, its two halves mirrored about the axis.
set nrow {
    {minn_a minn_b} {minp_a minp_b} {chin_a_n chin_b_n} {chin_c_n chin_d_n}
    {mt_a mt_b} {mn2 mb0} {mn4 mn1} {mn3b mn3a} {mncp mncn}
    {chout_a_n chout_b_n} {chout_c_n chout_d_n} {msp msn}
    {top1p_n top1n_n} {top2p_n top2n_n}
    {inp_n inn_n} {tstp_n tstn_n} {rpp_n rpn_n} {rnp_n rnn_n}
    {s1p_n s1n_n} {s2p_n s2n_n} {s3p_n s3n_n} {s4p_n s4n_n}
}
set prow {
    {chin_a_p chin_b_p} {chin_c_p chin_d_p} {mp1 mp2} {mp3 mp4b} {mp4a {}}
    {mcp mcn} {chout_a_p chout_b_p} {chout_c_p chout_d_p} {mtp mtn}
    {top1p_p top1n_p} {top2p_p top2n_p}
    {inp_p inn_p} {tstp_p tstn_p} {rpp_p rpn_p} {rnp_p rnn_p}
    {s1p_p s1n_p} {s2p_p s2n_p} {s3p_p s3n_p} {s4p_p s4n_p}
}

# Half the width that a device and its three drops need
proc halfslot {name} {
    global mos
    if {$name eq ""} {return 0}
    lassign $mos($name) device w l nf
    set pitch [expr {$l + 0.29}]
    set body [expr {$nf * $pitch / 2.0 + ([string match p* $device] ? 0.325 : 0.145)}]
    if {$nf == 1} {
        set reach [expr {max(1.0, $pitch / 2.0 + 0.6) + 0.2}]
    } else {
        set reach [expr {$nf * $pitch / 2.0 + 1.2}]
    }
    return [expr {max($body, $reach) + 0.8}]
}

# Draw one device, its straps and its gate bar
# Side n has its channel above the diffusion edge at y, side p below. A
# flipped device is the mirror image of its twin: its straps leave on the
# other side, or for one finger its stripes swap nets.
proc device {name cx edge side {flip 0}} {
    global mos
    lassign $mos($name) device w l nf netA gate netB
    if {$flip && $nf == 1} {lassign [list $netB $netA] netA netB}
    set pitch [expr {$l + 0.29}]
    set sign [expr {$side eq "n" ? 1 : -1}]
    set cy [expr {$edge - $sign * $w / 2.0}]

    # Place the kit device
    set params [list w $w l $l nf $nf m 1 guard 0 topc 1 botc 1 full_metal 1]
    set height [expr {$w + ($side eq "n" ? 0.88 : 1.0)}]
    set width [expr {$nf * $pitch + ($side eq "n" ? 0.29 : 0.65)}]
    kitcell $name sky130_fd_pr__$device $params [expr {$cx - $width / 2.0}] [expr {$cy - $height / 2.0}]

    # Strap the stripes on metal2
    set yB [expr {$edge - $sign * 0.35}]
    set yA [expr {$nf == 1 ? $yB : $edge - $sign * 1.35}]
    set x0 [expr {$cx - $nf * $pitch / 2.0}]
    set xlast [expr {$cx + $nf * $pitch / 2.0}]
    if {$nf == 1} {
        set reach [expr {max(1.0, $pitch / 2.0 + 0.6)}]
        set xA [expr {$cx - $reach}]
        set xB [expr {$cx + $reach}]
    } elseif {$flip} {
        set xA [expr {$xlast + 1.0}]
        set xB [expr {$x0 - 1.0}]
    } else {
        set xA [expr {$x0 - 1.0}]
        set xB [expr {$xlast + 1.0}]
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x0 + $k * $pitch}]
        set ys [expr {$k % 2 ? $yB : $yA}]
        cut m1 $xs $ys 0.26 0.66
        cut via1 $xs $ys 0.26 0.6
    }
    set xevenlast [expr {$x0 + 2 * ($nf / 2) * $pitch}]
    set xoddlast [expr {$x0 + (2 * (($nf - 1) / 2) + 1) * $pitch}]
    rect m2 [expr {min($xA - 0.2, $x0 - 0.13)}] [expr {$yA - 0.33}] \
        [expr {max($xA + 0.2, $xevenlast + 0.13)}] [expr {$yA + 0.33}]
    rect m2 [expr {min($xB - 0.2, $x0 + $pitch - 0.13)}] [expr {$yB - 0.33}] \
        [expr {max($xB + 0.2, $xoddlast + 0.13)}] [expr {$yB + 0.33}]
    cut via2 $xA $yA 0.8 0.4
    cut via2 $xB $yB 0.8 0.4
    drop $side $netA $xA $yA
    drop $side $netB $xB $yB

    # Join the gate contacts at both ends of the fingers
    # The far bar also gives the small poly contact pads their metal1 area.
    set inset [expr {$side eq "n" ? 0.16 : 0.17}]
    set xf0 [expr {$x0 + $pitch / 2.0 - 0.2}]
    set xflast [expr {$xlast - $pitch / 2.0 + 0.2}]
    foreach end [list $edge [expr {$edge - $sign * $w}]] direction [list $sign [expr {-$sign}]] {
        rect m1 $xf0 [expr {$end + $direction * $inset}] $xflast [expr {$end + $direction * 0.5}]
    }
    set yG [expr {$edge + $sign * ($inset + 0.5) / 2.0}]
    cut via1 $cx $yG 0.26 0.26
    cut via2 $cx $yG 0.4 0.4
    drop $side $gate $cx $yG
}

# Place a row of mirrored pairs about x = 0 and return its extent
proc placerow {row edge side} {
    set x 0.0
    foreach pair $row {
        lassign $pair left right
        set half [expr {max([halfslot $left], [halfslot $right])}]
        set x [expr {$x + $half}]
        if {$left ne ""} {device $left [expr {-$x}] $edge $side}
        if {$right ne ""} {device $right $x $edge $side 1}
        set x [expr {$x + $half}]
    }
    return $x
}

# Rows and channels
# The NMOS diffusions end at y = 0 under the lower channel, and the PMOS
# diffusions start above the upper channel. Both channels lie over the
# isolated p-well and its metal1 shield.
# The tracks of each differential pair mirror about cmi, so both halves of
# a pair see the same neighbours, and outp runs beside sn (and outn beside
# sp) as Ci does. The chopper phases take the outer tracks, away from the
# summing nodes and OTA1's gates.
set pairs {
    bp bn tp tn outp outn sn sp gn gp foldp foldn oa ob vinp vinn refp refn
    topp topn botp botn sinkp sinkn
}
set twinnet [dict create]
foreach {left right} $pairs {
    dict set twinnet $left $right
    dict set twinnet $right $left
}
proc mirrored {shared} {
    global pairs
    set lower [list]
    set upper [list]
    foreach {left right} $pairs {
        set lower [linsert $lower 0 $left]
        lappend upper $right
    }
    return [concat $shared $lower cmi $upper]
}
set norder [mirrored {vssq ch chb vssa tail ib nbias vbnc vbcm vbpc vbp cmfb cmo cm inen tsten rpen rnen p1e p2e p1 p2}]
set porder [mirrored {vdda ch_n chb_n pbias vbp vbpc vbnc vbcm cmfb cmo cm inenb tstenb rpenb rnenb p1eb p2eb p1b p2b}]
set ntrack0 3.0
set ntrack1 [expr {$ntrack0 + [llength $norder] - 1}]
set ptrack0 [expr {$ntrack1 + 3.0}]
set ptrack1 [expr {$ptrack0 + [llength $porder] - 1}]
set pedge [expr {$ptrack1 + 3.0}]
set wellsplit [expr {$ptrack1 + 0.5}]
proc tracky {channel net} {
    global norder porder ntrack0 ptrack0
    if {$channel eq "n"} {
        set index [lsearch -exact $norder $net]
        set y0 $ntrack0
    } else {
        set index [lsearch -exact $porder $net]
        set y0 $ptrack0
    }
    if {$index < 0} {error "no $channel track for $net"}
    return [expr {$y0 + $index}]
}

# Far end of a riser that serves one net of a pair
# A riser runs on to its twin's track when that lies further, so both
# halves of a pair carry the same length of metal3.
proc farend {channel net yt} {
    global twinnet
    if {![dict exists $twinnet $net]} {return $yt}
    set ytwin [tracky $channel [dict get $twinnet $net]]
    return [expr {$channel eq "n" ? max($yt, $ytwin) : min($yt, $ytwin)}]
}

puts "integrator1: placing devices"
set nhalf [placerow $nrow 0.0 n]
set phalf [placerow $prow $pedge p]
set half [expr {max($nhalf + 3.5, $phalf)}]
set pbottom -15.2
set ptop [expr {$pedge + 25.0 + 0.6}]
set ix0 [expr {-$nhalf - 3.5}]
set ix1 [expr {$nhalf + 3.5}]

# Find the nets that need both channels
# The capacitor array drops on the lower channel, and the common-mode
# feedback capacitors on the upper one.
array set capnet {
    cspt tp cspb bp csnt tn csnb bn cipt sp cipb outn cint sn cinb outp vdum vssq
}
set nnets [list]
set pnets [list cmfb outp outn topp botp topn botn]
foreach item $drops {
    lassign $item channel net
    if {$channel eq "n"} {lappend nnets $net} else {lappend pnets $net}
}
foreach net [array names capnet] {lappend nnets $capnet($net)}
set joined [list]
foreach net $norder {
    if {$net in $nnets && $net in $pnets} {lappend joined $net}
}

# Capacitor array geometry
# Cs1 and Ci1 of both sides share one common-centroid array of 11 x 11 um
# MIM units inside a ring of dummies, in the order of the caps1 netlist
# (Chapter 4, Special Layout Rules for RF, section 4.2). It sits left of
# the rows, beyond the join band and the bottom-plate buses, inside the
# deep n-well.
set units [dict create]
set netlist [open build/caps1.spice]
foreach line [split [read $netlist] \n] {
    if {[regexp {^XC_r(\d+)c(\d+)\s+(\S+)\s+(\S+)} $line -> r c top bottom]} {
        dict set units $r,$c [list $top $bottom]
    }
}
close $netlist
set rows 0
set cols 0
dict for {key value} $units {
    lassign [split $key ,] r c
    set rows [expr {max($rows, $r + 1)}]
    set cols [expr {max($cols, $c + 1)}]
}
set capx 12.86
set capy 11.4
set gapx 7.2
set gapy 7.2
set pitchx [expr {$capx + $gapx}]
set pitchy [expr {$capy + $gapy}]
set xjoin0 [expr {$ix0 - 2.0}]
set xjoinlast [expr {$xjoin0 - ([llength $joined] - 1) * 1.0}]
set xbus [expr {$xjoinlast - 8.0 - 4.0}]
set ax1 [expr {$xbus - 1.6}]
set ax0 [expr {$ax1 - $cols * $pitchx + $gapx}]
set ay1 -2.0
set ay0 [expr {$ay1 - $rows * $pitchy + $gapy}]

# Wells and guard rings
# Every NMOS sits in one isolated p-well, ringed by its own P+ tap on vssq,
# inside a deep n-well whose n-well ring is on vdnw, and a P+ ring on vsub
# surrounds both (From the Inverter to the ADC: Why the Guard Ring Deserves
# an Article of Its Own, section 3.2). The deep n-well is an L: the rows and
# channels across the top, and the capacitor array below on the left. The
# p-well fills it up to the PMOS row's n-well, which reaches the ring on the
# right and at the top.
set dx0 [expr {$ax0 - 9.5}]
set dx1 [expr {$half + 4.0}]
set dy0 [expr {$pbottom - 4.0}]
set dy1 [expr {$ptop + 4.0}]
set dxarray [expr {$xbus + 4.0 + 4.5}]
set dyarray [expr {$ay0 - 9.5}]
set deep [list $dx0 $dyarray $dxarray $dy0 $dx1 $dy1]
set nwx0 [expr {-$phalf - 2.0}]

# Offset an L outline outwards
proc grow {shape d} {
    lassign $shape x0 y0 xa yc x1 y1
    return [list [expr {$x0 - $d}] [expr {$y0 - $d}] [expr {$xa + $d}] [expr {$yc - $d}] \
        [expr {$x1 + $d}] [expr {$y1 + $d}]]
}

# Paint the band between insets a and b of an L outline
proc lframe {layer shape a b} {
    lassign $shape x0 y0 xa yc x1 y1
    rect $layer [expr {$x0 + $a}] [expr {$y0 + $a}] [expr {$x0 + $b}] [expr {$y1 - $a}]
    rect $layer [expr {$x0 + $a}] [expr {$y1 - $b}] [expr {$x1 - $a}] [expr {$y1 - $a}]
    rect $layer [expr {$x1 - $b}] [expr {$yc + $a}] [expr {$x1 - $a}] [expr {$y1 - $a}]
    rect $layer [expr {$x0 + $a}] [expr {$y0 + $a}] [expr {$xa - $a}] [expr {$y0 + $b}]
    rect $layer [expr {$xa - $b}] [expr {$y0 + $a}] [expr {$xa - $a}] [expr {$yc + $b}]
    rect $layer [expr {$xa - $b}] [expr {$yc + $a}] [expr {$x1 - $a}] [expr {$yc + $b}]
}

proc ltapring {shape diff contact} {
    lframe $diff $shape 0.0 1.0
    lframe $contact $shape 0.3 0.7
    lframe li $shape 0.0 1.0
    lframe mcon $shape 0.3 0.7
    lframe m1 $shape 0.0 1.0
}

rect dnwell $dx0 $dyarray $dxarray [expr {$dy0 + 5.0}]
rect dnwell $dx0 $dy0 $dx1 $dy1
rect pwell [expr {$dx0 + 1.6}] [expr {$dyarray + 1.6}] [expr {$dxarray - 1.6}] [expr {$dy0 + 5.0}]
rect pwell [expr {$dx0 + 1.6}] [expr {$dy0 + 1.6}] [expr {$dx1 - 1.6}] $wellsplit
rect pwell [expr {$dx0 + 1.6}] $wellsplit $nwx0 [expr {$dy1 - 1.6}]
rect nwell $nwx0 $wellsplit [expr {$dx1 + 0.5}] [expr {$dy1 + 0.5}]
lframe nwell [grow $deep 0.5] 0.0 2.1

tapring $ix0 $pbottom $ix1 2.2 psd psc

ltapring [grow $deep 0.3] nsd nsc

set outer [grow $deep 3.0]
lassign $outer ox0 oy0 oxa oyc ox1 oy1
ltapring $outer psd psc

# Tap the n-well beside the PMOS row
# Every P+ diffusion must lie within 15 um of an N+ tap, which the deep
# n-well's ring alone cannot give a 25 um tall row.
tapbar [expr {-$phalf}] [expr {$pedge - 2.0}] $phalf [expr {$pedge - 1.0}] nsd nsc
tapbar [expr {-$phalf}] [expr {$ptop + 0.4}] $phalf [expr {$ptop + 1.4}] nsd nsc

tag vssq m1 [expr {$ix0 + 0.1}] 0.0
tag vdnw m1 [expr {$dx0 - 0.2}] 0.0
tag vsub m1 [expr {$ox0 + 0.1}] 0.0

# Shield the array and the channels on metal1
# The shield lies over the isolated p-well, 2 um inside the deep n-well's
# edge, and meets the top of the inner ring, so it is vssq and shares no
# metal with vdnw or vsub. It stops short of the PMOS tap bars and leaves
# the NMOS row, the only other metal1 below the channels, to the ring.
rect m1 [expr {$dx0 + 2.0}] [expr {$dyarray + 2.0}] [expr {$dxarray - 2.0}] 2.2
rect m1 [expr {$dx0 + 2.0}] 2.2 [expr {$dx1 - 2.0}] [expr {$ptrack1 + 0.3}]
rect m1 [expr {$dx0 + 2.0}] [expr {$ptrack1 + 0.3}] [expr {$nwx0 - 0.5}] [expr {$dy1 - 2.0}]

# Tie the inner ring to its track at both ends
foreach x [list [expr {$ix0 + 0.5}] [expr {$ix1 - 0.5}]] {
    cut via1 $x 1.7 0.26 0.26
    cut via2 $x 1.7 0.4 0.4
    drop n vssq $x 1.7
}

# Capacitor arrays
# Bottom plates drop on metal3 to metal2 tracks under each row, and top
# plates reach metal3 tracks left of each column on metal4. Every other
# metal3 keeps 1.4 um from a plate, because the kit asks 1.2 um from the
# bottom plate and 1.34 um from the top plate.
puts "integrator1: placing capacitors"
set tops {cipt cspt vdum csnt cint}
set bottoms {cipb cspb vdum csnb cinb}
set capparams {w 11 l 11 nx 1 ny 1 dummy 0 square 0}

for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $cols} {incr c} {
        lassign [dict get $units $r,$c] top bottom
        set left [expr {$ax0 + $c * $pitchx}]
        set base [expr {$ay0 + $r * $pitchy}]
        set cx [expr {$left + $capx / 2.0}]
        set cy [expr {$base + $capy / 2.0}]
        kitcell c_r${r}c${c} sky130_fd_pr__cap_mim_m3_1 $capparams $left $base

        # Top plate to its column track
        set xt [expr {$left - 1.6 - [lsearch -exact $tops $top] * 1.0}]
        rect m4 [expr {$cx - 5.8}] [expr {$cy - 0.3}] [expr {$xt - 0.2}] [expr {$cy + 0.3}]
        cut via3 $xt $cy 0.4 0.8

        # Bottom plate to its row track
        set yb [expr {$base - 1.6 - [lsearch -exact $bottoms $bottom] * 1.0}]
        rect m3 [expr {$cx - 0.3}] [expr {$base + 0.2}] [expr {$cx + 0.3}] [expr {$yb - 0.2}]
        cut via2 $cx $yb 0.8 0.4
    }
}

# Column tracks rise to the lower channel
# A track starts at the lowest unit that it serves, and a row track ends at
# the unit furthest from the buses, to keep the plates' wiring short. The
# two sides' tracks of Cs or of Ci in one gap share that extent, so each
# side's plates see the same wiring whatever the unit order.
set twin [dict create cspt csnt csnt cspt cipt cint cint cipt \
    cspb csnb csnb cspb cipb cinb cinb cipb vdum vdum]

# Find the first unit of a line whose plate is on a net or its twin
proc firstunit {keys plate net} {
    global units twin
    set index 0
    foreach key $keys {
        if {[lindex [dict get $units $key] $plate] in [list $net [dict get $twin $net]]} {return $index}
        incr index
    }
    return ""
}

for {set c 0} {$c < $cols} {incr c} {
    set left [expr {$ax0 + $c * $pitchx}]
    set column {}
    for {set r 0} {$r < $rows} {incr r} {lappend column $r,$c}
    foreach net $tops {
        set lowest [firstunit $column 0 $net]
        if {$lowest eq ""} continue
        set xt [expr {$left - 1.6 - [lsearch -exact $tops $net] * 1.0}]
        set yt [tracky n $capnet($net)]
        set y0 [expr {$ay0 + $lowest * $pitchy + $capy / 2.0 - 0.3}]
        rect m3 [expr {$xt - 0.2}] $y0 [expr {$xt + 0.2}] [expr {[farend n $capnet($net) $yt] + 0.2}]
        cut via2 $xt $yt 0.4 0.8
        drop n $capnet($net) $xt $yt
    }
}

# Row tracks join on buses right of the array
array set lowrow {}
for {set r 0} {$r < $rows} {incr r} {
    set base [expr {$ay0 + $r * $pitchy}]
    set row {}
    for {set c 0} {$c < $cols} {incr c} {lappend row $r,$c}
    foreach net $bottoms {
        set firstcol [firstunit $row 1 $net]
        if {$firstcol eq ""} continue
        if {![info exists lowrow($net)]} {set lowrow($net) $r}
        set k [lsearch -exact $bottoms $net]
        set yb [expr {$base - 1.6 - $k * 1.0}]
        set xb [expr {$xbus + $k * 1.0}]
        set x0 [expr {$ax0 + $firstcol * $pitchx + $capx / 2.0 - 0.3}]
        rect m2 $x0 [expr {$yb - 0.2}] [expr {$xb + 0.2}] [expr {$yb + 0.2}]
        cut via2 $xb $yb 0.4 0.8
    }
}

# Start each bus at the lower end of its pair
foreach net $bottoms {
    set k [lsearch -exact $bottoms $net]
    set busbottom($net) [expr {$ay0 + $lowrow($net) * $pitchy - 1.6 - $k - 0.2}]
}
foreach net $bottoms {
    set k [lsearch -exact $bottoms $net]
    set xb [expr {$xbus + $k * 1.0}]
    set yt [tracky n $capnet($net)]
    set y0 [expr {min($busbottom($net), $busbottom([dict get $twin $net]))}]
    rect m3 [expr {$xb - 0.2}] $y0 [expr {$xb + 0.2}] [expr {[farend n $capnet($net) $yt] + 0.2}]
    cut via2 $xb $yt 0.4 0.8
    drop n $capnet($net) $xb $yt
}

# Common-mode feedback capacitors above the upper channel
set cmfbcaps {{cmfb outp} {cmfb outn} {topp botp} {topn botn}}
set mbase [expr {$ptrack1 + 3.0}]
set k 0
foreach pair $cmfbcaps {
    lassign $pair top bottom
    set left [expr {$ax0 + 8.0 + $k * 20.0}]
    set cx [expr {$left + $capx / 2.0}]
    set cy [expr {$mbase + $capy / 2.0}]
    kitcell cmfb_c$k sky130_fd_pr__cap_mim_m3_1 $capparams $left $mbase
    set xt [expr {$left - 1.6}]
    rect m4 [expr {$cx - 5.8}] [expr {$cy - 0.3}] [expr {$xt - 0.2}] [expr {$cy + 0.3}]
    cut via3 $xt $cy 0.4 0.8
    set yt [tracky p $top]
    rect m3 [expr {$xt - 0.2}] [expr {$cy + 0.3}] [expr {$xt + 0.2}] [expr {[farend p $top $yt] - 0.2}]
    cut via2 $xt $yt 0.4 0.8
    drop p $top $xt $yt
    set yt [tracky p $bottom]
    rect m3 [expr {$cx - 0.3}] [expr {$mbase + 0.2}] [expr {$cx + 0.3}] [expr {[farend p $bottom $yt] - 0.2}]
    cut via2 $cx $yt 0.8 0.4
    drop p $bottom $cx $yt
    incr k
}

# Join the channels for nets on both
puts "integrator1: routing channels"
set xjoin $xjoin0
foreach net $joined {
    set y0 [tracky n $net]
    set y1 [tracky p $net]
    rect m3 [expr {$xjoin - 0.2}] [expr {$y0 - 0.2}] [expr {$xjoin + 0.2}] [expr {$y1 + 0.2}]
    cut via2 $xjoin $y0 0.4 0.8
    cut via2 $xjoin $y1 0.4 0.8
    drop n $net $xjoin $y0
    drop p $net $xjoin $y1
    set xjoin [expr {$xjoin - 1.0}]
}
if {$xjoin < $xbus + 6.0} {error "join band overlaps the capacitor buses"}

# Drops from devices to their tracks, and the tracks themselves
foreach item $drops {
    lassign $item channel net x y
    set yt [tracky $channel $net]
    if {abs($yt - $y) > 0.01} {
        set yfar [farend $channel $net $yt]
        rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$yfar + ($yfar > $y ? 0.2 : -0.2)}]
        cut via2 $x $yt 0.4 0.8
    }
    lappend span($channel,$net) $x
}

# Give both tracks of a pair the extent of the longer one
foreach channel {n p} {
    foreach {left right} $pairs {
        if {[info exists span($channel,$left)] && [info exists span($channel,$right)]} {
            set both [concat $span($channel,$left) $span($channel,$right)]
            set reach($channel,$left) $both
            set reach($channel,$right) $both
        }
    }
}
foreach key [array names span] {
    lassign [split $key ,] channel net
    set xs [lsort -real [expr {[info exists reach($key)] ? $reach($key) : $span($key)}]]
    set yt [tracky $channel $net]
    rect m2 [expr {[lindex $xs 0] - 0.3}] [expr {$yt - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$yt + 0.2}]
    set first($net,$channel) [lindex [lsort -real $span($key)] 0]
}

# Port labels
set ports {
    vinp vinn refp refn cm cmi cmo outp outn p1 p1b p2 p2b p1e p1eb p2e p2eb
    inen inenb tsten tstenb rpen rpenb rnen rnenb ch ch_n chb chb_n ib vdda vssa
}
foreach net $ports {
    set channel [expr {[info exists first($net,n)] ? "n" : "p"}]
    tag $net m2 [expr {$first($net,$channel) - 0.25}] [tracky $channel $net]
}

# Report the wells for the substrate bench
proc well {what x0 y0 x1 y1 {width {}}} {
    set w [expr {$x1 - $x0}]
    set h [expr {$y1 - $y0}]
    set line [format "integrator1: %-16s %8.2f x %6.2f um, area %9.1f um2, perimeter %7.1f um" \
        $what $w $h [expr {$w * $h}] [expr {2 * ($w + $h)}]]
    if {$width ne ""} {append line [format ", width %.2f um" $width]}
    puts $line
}

# Report an L by its bounding box, which has its perimeter
proc lwell {what shape {width {}}} {
    lassign $shape x0 y0 xa yc x1 y1
    set area [expr {($x1 - $x0) * ($y1 - $yc) + ($xa - $x0) * ($yc - $y0)}]
    set line [format "integrator1: %-16s %8.2f x %6.2f um, area %9.1f um2, perimeter %7.1f um" \
        $what [expr {$x1 - $x0}] [expr {$y1 - $y0}] $area [expr {2 * ($x1 - $x0 + $y1 - $y0)}]]
    append line [format ", notch %.2f x %.2f um" [expr {$x1 - $xa}] [expr {$yc - $y0}]]
    if {$width ne ""} {append line [format ", width %.2f um" $width]}
    puts $line
}

set pwellshape [grow $deep -1.6]
lassign $pwellshape px0 py0 pxa pyc px1 py1
set pwellarea [expr {($px1 - $px0) * ($wellsplit - $pyc) + ($pxa - $px0) * ($pyc - $py0) \
    + ($nwx0 - $px0) * ($py1 - $wellsplit)}]
lwell "deep n-well" $deep
puts [format "integrator1: %-16s %8.2f x %6.2f um, area %9.1f um2, perimeter %7.1f um, PMOS n-well from x = %.2f and y = %.2f" \
    "isolated p-well" [expr {$px1 - $px0}] [expr {$py1 - $py0}] $pwellarea \
    [expr {2 * ($px1 - $px0 + $py1 - $py0)}] $nwx0 $wellsplit]
well "inner ring" $ix0 $pbottom $ix1 2.2 1.0
lwell "n-well ring" [grow $deep 0.5] 2.1
lwell "n-well tap" [grow $deep 0.3] 1.0
lwell "outer ring" $outer 1.0
well "NMOS slots" [expr {-$nhalf}] -12.5 $nhalf 0.0
well "PMOS slots" [expr {-$phalf}] $pedge $phalf [expr {$pedge + 25.0}]
puts [format "integrator1: deep n-well x = %.2f to %.2f, y = %.2f to %.2f, array part right edge x = %.2f, rows part bottom y = %.2f" \
    $dx0 $dx1 $dyarray $dy1 $dxarray $dy0]
puts [format "integrator1: channels n y = %.1f to %.1f, p y = %.1f to %.1f, PMOS edge y = %.1f, array x = %.2f to %.2f, y = %.2f to %.2f" \
    $ntrack0 $ntrack1 $ptrack0 $ptrack1 $pedge $ax0 $ax1 $ay0 $ay1]

puts "integrator1: writing build/integrator1.gds"
select top cell
gds write build/integrator1.gds
quit -noprompt

# Well geometry for the substrate bench
#
# Printed by this script at dfa97c2 (make build/integrator1.gds). The axis
# of the rows is x = 0, and the NMOS diffusions end at y = 0. The deep
# n-well and its rings are L-shaped: the bounding box is given, less a notch
# at the lower right, and the perimeter of such an L equals its box's.
#
#   region           outer (um)        width   notch (um)        area (um2)  perimeter (um)
#   deep n-well      630.94 x 336.50   -       397.88 x 189.70   136833.5    1934.9
#   isolated p-well  627.74 x 333.30   -       -                 123076.6    1922.1
#   inner P+ ring    359.38 x  17.40   1.00    -                 -            753.6 (outer)
#   n-well ring      631.94 x 337.50   2.10    397.88 x 189.70   -           1938.9 (outer)
#   N+ tap in it     631.54 x 337.10   1.00    397.88 x 189.70   -           1937.3 (outer)
#   outer P+ ring    636.94 x 342.50   1.00    397.88 x 189.70   -           1958.9 (outer)
#
# The deep n-well spans x = -447.25 to 183.69 and y = -19.2 to 127.6 across
# the rows and channels, and on the left it runs down to y = -208.9 under
# the capacitor array, as far right as x = -214.19. The isolated p-well
# fills it 1.6 um inside its edge, except the PMOS row's n-well, which
# starts at y = 95.5 and x = -167.79 and meets the ring on the right and at
# the top. The NMOS slots fill x = -176.19 to 176.19 and y = -12.5 to 0
# inside the inner ring (357.38 x 15.40 um inside). The PMOS slots fill
# x = -165.79 to 165.79 and y = 98.0 to 123.0, between N+ tap bars at
# y = 96.0 and y = 124.0. The array fills x = -437.75 to -224.29 and
# y = -199.40 to -2.00.
#
# Magic's extraction at dfa97c2 (signoff extract) holds only capacitors
# between the three well nets: vdnw to vsub 16.69 pF (the deep n-well's
# area at about 120 aF/um2), vdnw to vssq 6.39 pF (the p-well's area) and
# vssq to vsub 1.32 pF. It has no diode and no resistor between them.
