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
    minp_a  {nfet_01v8_lvt 8 2 4 tail sp foldn}
    minp_b  {nfet_01v8_lvt 8 2 4 tail sp foldn}
    minn_a  {nfet_01v8_lvt 8 2 4 tail sn foldp}
    minn_b  {nfet_01v8_lvt 8 2 4 tail sn foldp}
    mncp    {nfet_01v8_lvt 6 0.7 8 sinkp vbnc outp}
    mncn    {nfet_01v8_lvt 6 0.7 8 sinkn vbnc outn}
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
    mcp     {pfet_01v8 8 0.7 8 foldp vbpc outp}
    mcn     {pfet_01v8 8 0.7 8 foldn vbpc outn}
}

# Rows as mirrored pairs from the axis outwards
# The input pair takes the inner four places as A B B A, so the halves of
# XMINP and XMINN share one centroid on the axis (Chapter 4, MOSFET Layout
# Design, section 4.1).
set nrow {
    {minn_a minn_b} {minp_a minp_b} {mt_a mt_b} {mn2 mb0} {mn4 mn1}
    {mn3b mn3a} {mncp mncn} {msp msn} {top1p_n top1n_n} {top2p_n top2n_n}
    {inp_n inn_n} {tstp_n tstn_n} {rpp_n rpn_n} {rnp_n rnn_n}
    {s1p_n s1n_n} {s2p_n s2n_n} {s3p_n s3n_n} {s4p_n s4n_n}
}
set prow {
    {mp1 mp2} {mp3 mp4b} {mp4a {}} {mcp mcn} {mtp mtn}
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
# diffusions start above the upper channel.
# The tracks of each differential pair mirror about cmi, so both halves of
# a pair see the same neighbours, and outp runs beside sn (and outn beside
# sp) as Ci does.
set pairs {bp bn tp tn outp outn sn sp foldp foldn vinp vinn refp refn topp topn botp botn sinkp sinkn}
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
set norder [mirrored {vssq vssa tail ib nbias vbnc vbcm vbpc vbp cmfb cmo cm inen tsten rpen rnen p1e p2e p1 p2}]
set porder [mirrored {vdda pbias vbp vbpc vbnc vbcm cmfb cmo cm inenb tstenb rpenb rnenb p1eb p2eb p1b p2b}]
set ntrack0 3.0
set ntrack1 [expr {$ntrack0 + [llength $norder] - 1}]
set boundary [expr {$ntrack1 + 1.5}]
set ptrack0 [expr {$boundary + 1.5}]
set ptrack1 [expr {$ptrack0 + [llength $porder] - 1}]
set pedge [expr {$ptrack1 + 2.0}]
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

puts "integrator1: placing devices"
set nhalf [placerow $nrow 0.0 n]
set phalf [placerow $prow $pedge p]
set half [expr {max($nhalf + 3.5, $phalf)}]

# Wells and guard rings
# Every NMOS sits in one isolated p-well, ringed by its own P+ tap on vssq,
# inside a deep n-well whose n-well ring is on vdnw, and a P+ ring on vsub
# surrounds both (From the Inverter to the ADC: Why the Guard Ring Deserves
# an Article of Its Own, section 3.2).
set pbottom -15.2
set ptop [expr {$pedge + 25.0 + 0.6}]
set dx0 [expr {-$half - 4.0}]
set dx1 [expr {$half + 4.0}]
set dy0 [expr {$pbottom - 4.0}]
set dy1 [expr {$ptop + 4.0}]
rect dnwell $dx0 $dy0 $dx1 $dy1
rect pwell [expr {$dx0 + 1.6}] [expr {$dy0 + 1.6}] [expr {$dx1 - 1.6}] $boundary
rect nwell [expr {$dx0 - 0.5}] $boundary [expr {$dx1 + 0.5}] [expr {$dy1 + 0.5}]
frame nwell [expr {$dx0 - 0.5}] [expr {$dy0 - 0.5}] [expr {$dx1 + 0.5}] [expr {$dy1 + 0.5}] 2.1

set ix0 [expr {-$nhalf - 3.5}]
set ix1 [expr {$nhalf + 3.5}]
tapring $ix0 $pbottom $ix1 2.2 psd psc

tapring [expr {$dx0 - 0.3}] [expr {$dy0 - 0.3}] [expr {$dx1 + 0.3}] [expr {$dy1 + 0.3}] nsd nsc

set ox0 [expr {$dx0 - 3.0}]
set oy0 [expr {$dy0 - 3.0}]
set ox1 [expr {$dx1 + 3.0}]
set oy1 [expr {$dy1 + 3.0}]
tapring $ox0 $oy0 $ox1 $oy1 psd psc

# Tap the n-well beside the PMOS row
# Every P+ diffusion must lie within 15 um of an N+ tap, which the deep
# n-well's ring alone cannot give a 25 um tall row.
tapbar [expr {-$phalf}] [expr {$pedge - 2.0}] $phalf [expr {$pedge - 1.0}] nsd nsc
tapbar [expr {-$phalf}] [expr {$ptop + 0.4}] $phalf [expr {$ptop + 1.4}] nsd nsc

tag vssq m1 [expr {$ix0 + 0.1}] 0.0
tag vdnw m1 [expr {$dx0 - 0.2}] 0.0
tag vsub m1 [expr {$ox0 + 0.1}] 0.0

# Tie the inner ring to its track at both ends
foreach x [list [expr {$ix0 + 0.5}] [expr {$ix1 - 0.5}]] {
    cut via1 $x 1.7 0.26 0.26
    cut via2 $x 1.7 0.4 0.4
    drop n vssq $x 1.7
}

# Capacitor arrays
# Cs1 and Ci1 of both sides share one common-centroid array of 11 x 11 um
# MIM units inside a ring of dummies, in the order of the caps1 netlist
# (Chapter 4, Special Layout Rules for RF, section 4.2). Bottom plates drop
# on metal3 to metal2 tracks under each row, and top plates reach metal3
# tracks left of each column on metal4. Every other metal3 keeps 1.4 um
# from a plate, because the kit asks 1.2 um from the bottom plate and
# 1.34 um from the top plate.
puts "integrator1: placing capacitors"
array set capnet {
    cspt tp cspb bp csnt tn csnb bn cipt sp cipb outn cint sn cinb outp vdum vssq
}
set tops {cipt cspt vdum csnt cint}
set bottoms {cipb cspb vdum csnb cinb}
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
set ax1 [expr {$ox0 - 38.0 - 5 * 1.0}]
set ax0 [expr {$ax1 - $cols * $pitchx + $gapx}]
set ay1 -2.0
set ay0 [expr {$ay1 - $rows * $pitchy + $gapy}]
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

set xbus [expr {$ax1 + 1.6}]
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
        rect m3 [expr {$xt - 0.2}] $y0 [expr {$xt + 0.2}] [expr {$yt + 0.2}]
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
foreach net $bottoms {
    set k [lsearch -exact $bottoms $net]
    set xb [expr {$xbus + $k * 1.0}]
    set yt [tracky n $capnet($net)]
    set y0 [expr {$ay0 + $lowrow($net) * $pitchy - 1.6 - $k - 0.2}]
    rect m3 [expr {$xb - 0.2}] $y0 [expr {$xb + 0.2}] [expr {$yt + 0.2}]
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
    rect m3 [expr {$xt - 0.2}] [expr {$cy + 0.3}] [expr {$xt + 0.2}] [expr {$yt - 0.2}]
    cut via2 $xt $yt 0.4 0.8
    drop p $top $xt $yt
    set yt [tracky p $bottom]
    rect m3 [expr {$cx - 0.3}] [expr {$mbase + 0.2}] [expr {$cx + 0.3}] [expr {$yt - 0.2}]
    cut via2 $cx $yt 0.8 0.4
    drop p $bottom $cx $yt
    incr k
}

# Join the channels for nets on both
puts "integrator1: routing channels"
set nnets [list]
set pnets [list]
foreach item $drops {
    lassign $item channel net
    if {$channel eq "n"} {lappend nnets $net} else {lappend pnets $net}
}
set xjoin [expr {$ox0 - 2.0}]
foreach net $norder {
    if {[lsearch -exact $nnets $net] >= 0 && [lsearch -exact $pnets $net] >= 0} {
        set y0 [tracky n $net]
        set y1 [tracky p $net]
        rect m3 [expr {$xjoin - 0.2}] [expr {$y0 - 0.2}] [expr {$xjoin + 0.2}] [expr {$y1 + 0.2}]
        cut via2 $xjoin $y0 0.4 0.8
        cut via2 $xjoin $y1 0.4 0.8
        drop n $net $xjoin $y0
        drop p $net $xjoin $y1
        set xjoin [expr {$xjoin - 1.0}]
    }
}
if {$xjoin < $xbus + 6.0} {error "join band overlaps the capacitor buses"}

# Drops from devices to their tracks, and the tracks themselves
foreach item $drops {
    lassign $item channel net x y
    set yt [tracky $channel $net]
    if {abs($yt - $y) > 0.01} {
        rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$yt + ($yt > $y ? 0.2 : -0.2)}]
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
    inen inenb tsten tstenb rpen rpenb rnen rnenb ib vdda vssa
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
well "deep n-well" $dx0 $dy0 $dx1 $dy1
well "isolated p-well" [expr {$dx0 + 1.6}] [expr {$dy0 + 1.6}] [expr {$dx1 - 1.6}] $boundary
well "inner ring" $ix0 $pbottom $ix1 2.2 1.0
well "n-well ring" [expr {$dx0 - 0.5}] [expr {$dy0 - 0.5}] [expr {$dx1 + 0.5}] [expr {$dy1 + 0.5}] 2.1
well "n-well tap" [expr {$dx0 - 0.3}] [expr {$dy0 - 0.3}] [expr {$dx1 + 0.3}] [expr {$dy1 + 0.3}] 1.0
well "outer ring" $ox0 $oy0 $ox1 $oy1 1.0
well "NMOS slots" [expr {-$nhalf}] -12.5 $nhalf 0.0
well "PMOS slots" [expr {-$phalf}] $pedge $phalf [expr {$pedge + 25.0}]

puts "integrator1: writing build/integrator1.gds"
select top cell
gds write build/integrator1.gds
quit -noprompt

# Well geometry for the substrate bench
#
# Printed by this script at 173a041 (make build/integrator1.gds), with the
# diffusion extents read from its GDS. The axis of the rows is x = 0, and
# the NMOS diffusions end at y = 0.
#
#   region           outer (um)        width   inner (um)        area (um2)  perimeter (um)
#   deep n-well      335.38 x 133.80   -       -                 44873.8     938.4
#   isolated p-well  332.18 x  62.10   -       -                 20628.4     788.6
#   inner P+ ring    327.38 x  17.40   1.00    325.38 x  15.40   -           689.6 (outer)
#   n-well ring      336.38 x 134.80   2.10    332.18 x 130.60   -           942.4 (outer)
#   N+ tap in it     335.98 x 134.40   1.00    333.98 x 132.40   -           940.8 (outer)
#   outer P+ ring    341.38 x 139.80   1.00    339.38 x 137.80   -           962.4 (outer)
#
# The deep n-well spans x = -167.69 to 167.69 and y = -19.2 to 114.6, and
# the isolated p-well x = -166.09 to 166.09 and y = -17.6 to 44.5. The NMOS
# diffusions fill x = -158.56 to 158.56 and y = -12.5 to 0, and the inner
# ring's inner edge lies 1.2 um above them, 1.7 um below the widest one
# (12.5 um) and 4.1 um beyond the row's ends. The p-well runs on above the
# ring to y = 44.5 under the lower channel, with no device or tap there.
# The PMOS diffusions fill x = -148.26 to 148.26 and y = 85.0 to 110.0 in the
# n-well, between N+ tap bars 1.0 um tall at y = 83.0 and y = 111.0 that
# span x = -149.79 to 149.79. The capacitor arrays lie outside the outer
# ring, over the substrate.
#
# Magic's extraction at 4db8a67 (signoff extract) holds only capacitors between
# the three well nets: vdnw to vsub 5.52 pF (the deep n-well's area at
# 120 aF/um2), vdnw to vssq 2.50 pF (the p-well's area at about the same
# rate) and vssq to vsub 0.38 pF of wiring. It has no diode and no resistor
# between them.
