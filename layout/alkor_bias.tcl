drc off
units microns
load alkor_bias
snap internal

source [file join [file dirname [info script]] draw.tcl]

# TopVia1 between Metal5 and TopMetal1
proc topvia {x y} {
    box [um [expr {$x - 0.31}]] [um [expr {$y - 0.31}]] [um [expr {$x + 0.31}]] [um [expr {$y + 0.31}]]
    units internal
    sg13g2::via5_draw
    units microns
}

# intermediate metals of a stack get a pad of the minimum area
proc stack {from to x y} {
    if {$from == 1} { rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] }
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
        if {$level > $from} {
            rect m$level [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
        }
    }
}

# kit generator cells, made once for each set of parameters
proc device {name generator parameters x y {orient 0}} {
    global made
    set key "$generator $parameters"
    if {![info exists made($key)]} {
        box 0 0 0 0
        magic::gencell sg13g2::$generator $name {*}$parameters
        set made($key) [instance list celldef $name]
        select cell $name
        delete
    }
    box [um $x] [um $y] [um $x] [um $y]
    getcell $made($key) $orient child 0 0 parent [um $x] [um $y]
    identify $name
}

# transistors have both gate bars and source and drain columns of metal1 and metal2
proc mos {name kind w l nf x y} {
    global geometry bare
    set strips [expr {$name in $bare ? {viasrc 0 viadrn 0} : {}}]
    device $name sg13_lv_${kind}mos [list w $w l $l nf $nf guard 0 conn_gates 1 \
        viagate 0 doports 0 {*}$strips] $x $y
    set geometry($name) [list $w $l $nf $x $y]
}

proc column {name k} {
    lassign $::geometry($name) w l nf x y
    expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}
}

proc finger {name j} {
    lassign $::geometry($name) w l nf x y
    expr {$x + ($j + 0.5 - $nf / 2.0) * ($l + 0.38)}
}

proc gatebar {name} {
    lassign $::geometry($name) w l nf x y
    expr {$y + $w / 2.0 + 0.22}
}

proc striptop {name} {
    lassign $::geometry($name) w l nf x y
    expr {$y + $w / 2.0 - 0.03}
}

# column or gate up to a track of the channel above
# a device in bare has its columns in metal1 only, and each rises from a via near its top
proc rise {name k y} {
    set x [column $name $k]
    set bottom [striptop $name]
    if {$name in $::bare} {
        set bottom [expr {$bottom - 0.27}]
        via 1 $x $bottom
    }
    vwire m2 $x $bottom $y
    via 2 $x $y
}

proc gaterise {name j y} {
    set x [finger $name $j]
    via 1 $x [gatebar $name]
    vwire m2 $x [gatebar $name] $y
    via 2 $x $y
}

# a row of transistors left to right, each {name nf nets gate}, gap between their
# diffusions, and its channel of tracks above; track(row,net) keeps the heights
proc row {label kind w l left y gap cells tracks} {
    global track span members
    set named [lsearch -all -inline -not -exact $tracks -]
    if {[llength [lsort -unique $named]] != [llength $named]} { error "row $label lists a track twice" }
    set x $left
    set members($label) {}
    foreach cell $cells {
        lassign $cell name nf nets gate
        lappend members($label) $name
        set width [expr {$nf * ($l + 0.38) + 0.3}]
        mos $name $kind $w $l $nf [expr {$x + $width / 2.0}] $y
        set x [expr {$x + $width + $gap}]
    }
    set right [expr {$x - $gap}]

    # each track runs over the columns and gates that use it, at least 0.75 um
    foreach cell $cells {
        lassign $cell name nf nets gate
        for {set k 0} {$k <= $nf} {incr k} { lappend used([lindex $nets $k]) [column $name $k] }
        lappend used($gate) [finger $name 0] [finger $name [expr {$nf - 1}]]
    }
    set height [expr {$y + $w / 2.0 + 0.65}]
    foreach net $tracks {
        if {$net eq "-"} {
            set height [expr {$height + $::pitch}]
            continue
        }
        if {![info exists used($net)]} continue
        set lo [tcl::mathfunc::min {*}$used($net)]
        set hi [tcl::mathfunc::max {*}$used($net)]
        set x1 [expr {min(0.5 * ($lo + $hi) - 0.375, $lo - 0.15)}]
        set x2 [expr {max($x1 + 0.75, $hi + 0.15)}]
        set track($label,$net) $height
        set span($label,$net) [list $x1 $x2]
        hwire m3 $height $x1 $x2
        set height [expr {$height + $::pitch}]
    }
    foreach cell $cells {
        lassign $cell name nf nets gate
        for {set k 0} {$k <= $nf} {incr k} {
            set net [lindex $nets $k]
            if {[info exists track($label,$net)]} { rise $name $k $track($label,$net) }
        }
        gaterise $name 0 $track($label,$gate)
        if {$nf > 2} { gaterise $name [expr {$nf - 1}] $track($label,$gate) }
    }
    return $right
}

proc rowwidth {l gap cells} {
    set total [expr {-$gap}]
    foreach cell $cells {
        set total [expr {$total + [lindex $cell 1] * ($l + 0.38) + 0.3 + $gap}]
    }
    return $total
}

proc ring {kind x1 y1 x2 y2} {
    tie $kind $x1 $y1 $x2 [expr {$y1 + 0.16}]
    tie $kind $x1 [expr {$y2 - 0.16}] $x2 $y2
    tie $kind $x1 $y1 [expr {$x1 + 0.16}] $y2
    tie $kind [expr {$x2 - 0.16}] $y1 $x2 $y2
}

# metal4 down a net's tracks in the rows given, which are stretched to reach it
proc spine {net x y1 y2 rows {width 0.3}} {
    global track span
    set present {}
    foreach label $rows { if {[info exists track($label,$net)]} { lappend present $label } }
    set rows $present
    foreach label $rows {
        set y1 [expr {min($y1, $track($label,$net) - 0.15)}]
        set y2 [expr {max($y2, $track($label,$net) + 0.15)}]
    }
    vwire m4 $x $y1 $y2 $width
    foreach label $rows {
        set y $track($label,$net)
        lassign $span($label,$net) x1 x2
        if {$x < $x1} { hwire m3 $y $x $x1 ; set x1 $x }
        if {$x > $x2} { hwire m3 $y $x2 $x ; set x2 $x }
        set span($label,$net) [list $x1 $x2]
        via 3 $x $y
    }
}

# metal5 across spines, joined to each
proc link {y x1 x2 spines {width 0.3}} {
    hwire m5 $y $x1 $x2 $width
    foreach x $spines { via 4 $x $y }
}

# a row centred on x with a dummy at each end tied to the supply
proc centred {label kind w l x y gap supply cells tracks} {
    set cells [linsert $cells 0 [list ${label}DL 1 [list $supply $supply] $supply]]
    lappend cells [list ${label}DR 1 [list $supply $supply] $supply]
    set left [expr {$x - [rowwidth $l $gap $cells] / 2.0}]
    row $label $kind $w $l $left $y $gap $cells $tracks
}

set pitch 0.45
set xc 72.0
set bare {}

# vcm divider: fourteen rows of one rhigh segment each, R2 to R13 in series from the second
# row up, turning at alternate ends, with a dummy row below and above; vdd, vcm and vss
# leave at the left heads
set rowy0 3.0
set rowpitch 1.6
set head 42.465
set rows {
    {vss vss}
    {vdd d1}
    {d2 d1}
    {d2 d3}
    {d4 d3}
    {d4 d5}
    {vcm d5}
    {vcm d7}
    {d8 d7}
    {d8 d9}
    {d10 d9}
    {d10 d11}
    {vss d11}
    {vss vss}
}
set k 0
foreach pair $rows {
    set y [expr {$rowy0 + $k * $rowpitch}]
    device RD$k rhigh {w 0.5 l 84.45 bar 0 guard 0 doports 0} $xc $y 90
    foreach net $pair sign {-1 1} {
        set x [expr {$xc + $sign * $head}]
        if {$net eq "vss"} {
            hwire m1 $y $x [expr {$xc + $sign * 44.1}] 0.29
        } else {
            lappend heads($net) [list $x $y]
        }
    }
    incr k
}

# each inner node joins its two heads in metal2
foreach net [array names heads] {
    if {[llength $heads($net)] != 2} continue
    lassign $heads($net) first second
    vwire m2 [lindex $first 0] [expr {[lindex $first 1] - 0.18}] [expr {[lindex $second 1] + 0.18}] 0.36
}

# rppd row between two dummies, nr at its left head and vss at its right
set ropy0 27.4
set rhead 32.74
foreach k {0 1 2} nets {{vss vss} {nr vss} {vss vss}} {
    set y [expr {$ropy0 + $k * $rowpitch}]
    device RP$k rppd {w 0.5 l 65 bar 0 guard 0 doports 0} $xc $y 90
    foreach net $nets sign {-1 1} {
        if {$net eq "vss"} {
            hwire m1 $y [expr {$xc + $sign * $rhead}] [expr {$xc + $sign * 44.1}] 0.29
        }
    }
}
set nrhead [list [expr {$xc - $rhead}] [expr {$ropy0 + $rowpitch}]]

# heads grown to the metal2 minimum area
foreach y [concat [lmap k [lsearch -all $rows *] {expr {$rowy0 + $k * $rowpitch}}] \
               [lmap k {0 1 2} {expr {$ropy0 + $k * $rowpitch}}]] {
    foreach dx [list $head -$head $rhead -$rhead] {
        if {(abs($dx) == $rhead) != ($y >= $ropy0)} continue
        rect m2 [expr {$xc + $dx - 0.3}] [expr {$y - 0.18}] [expr {$xc + $dx + 0.3}] [expr {$y + 0.18}]
    }
}

# substrate ring round the resistors and the nmos, with a tie between them
set pbottom 0.9
set ptie 32.54
set ptop 50.4
ring p [expr {$xc - 44.2}] $pbottom [expr {$xc + 44.2}] $ptop
tie p [expr {$xc - 44.2}] $ptie [expr {$xc + 44.2}] [expr {$ptie + 0.16}]
set ptiey [expr {$ptie + 0.08}]

# beta-multiplier nmos: M1 between the halves of M2, all on nb, with M14 and M13 beside them.
# The pg track is kept one pitch clear of the others, because every femtofarad from pg to
# a quiet node moves M5's gate against vdd on a supply step
set ycore 39.1
centred C n 8 2 60 $ycore 0.3 vss {{M2A 4 {nr pg nr pg nr} nb} {M1 1 {nb vss} nb} \
    {M2B 4 {nr pg nr pg nr} nb}} {vss nb nr - pg}
centred Q n 0.5 1 78 $ycore 0.3 vss {{M14 1 {vss pg} x}} {vss x pg}
centred T n 8 2 86 $ycore 0.3 vss {{M13 1 {vss x} nb}} {vss nb x}

# output nmos: M7 in the middle of M8, in fingers of 1 um
set yout 47.5
centred O n 1 6 60 $yout 0.3 vss {{M78 6 {vss ibias_n vss nd vss ibias_n vss} nd}} {vss nd ibias_n}

# pmos mirrors: M4 and M3 about a shared source, and M6 and the two fingers of M5 in the row
# above. Every finger is 4 um wide as in the schematic, because narrower fingers shift the
# threshold and with it the mirror ratio (2 um fingers of M3 and M4 left both outputs 4.5 %
# low). M5 has one drain column with its port on it, because every femtofarad of ibias_p
# wiring over the well or beside pg couples the supply step straight into the ota's bias
centred A p 4 4 $xc 54.4 0.3 vdd {{MP34 2 {nb vdd pg} pg}} {pg vdd nb}
set bare {MP56}
centred B p 4 4 $xc 61.0 0.3 vdd {{MP56 3 {nd vdd ibias_p vdd} pg}} {pg vdd nd}
set mirrors {A B}

# start-up chain M10 to M12, one device a row between two dummy rows. The generator's gate
# bars on a 0.15 um device come within 0.12 um of its source and drain pads (M1.b), so
# these are drawn without them, with one poly contact at the middle of the gate, and the
# pads are grown to the metal1 minimum area
proc longrow {label name y nets gate tracks} {
    global xc track span
    device $name sg13_lv_pmos {w 0.15 l 50 nf 1 guard 0 conn_gates 0 viagate 0 topc 0 \
        botc 0 doports 0} $xc $y
    set ends [list [expr {$xc - 25.22}] [expr {$xc + 25.22}]]
    rect m1 [expr {$xc - 25.57}] [expr {$y - 0.105}] [expr {$xc - 25.07}] [expr {$y + 0.105}]
    rect m1 [expr {$xc + 25.07}] [expr {$y - 0.105}] [expr {$xc + 25.57}] [expr {$y + 0.105}]
    rect poly [expr {$xc - 0.22}] [expr {$y + 0.2}] [expr {$xc + 0.22}] [expr {$y + 0.82}]
    rect pc [expr {$xc - 0.15}] [expr {$y + 0.45}] [expr {$xc + 0.15}] [expr {$y + 0.75}]
    rect m1 [expr {$xc - 0.15}] [expr {$y + 0.45}] [expr {$xc + 0.15}] [expr {$y + 0.8}]
    via 1 $xc [expr {$y + 0.6}]

    set height [expr {$y + 1.1}]
    foreach net $tracks {
        set used {}
        foreach x $ends column $nets { if {$column eq $net} { lappend used $x } }
        if {$gate eq $net} { lappend used $xc }
        set lo [tcl::mathfunc::min {*}$used]
        set hi [tcl::mathfunc::max {*}$used]
        set x1 [expr {min(0.5 * ($lo + $hi) - 0.375, $lo - 0.15)}]
        set x2 [expr {max($x1 + 0.75, $hi + 0.15)}]
        hwire m3 $height $x1 $x2
        set track($label,$net) $height
        set span($label,$net) [list $x1 $x2]
        set height [expr {$height + $::pitch}]
    }
    foreach x $ends column $nets {
        vwire m2 $x [expr {$y - 0.145}] $track($label,$column)
        via 2 $x $track($label,$column)
    }
    vwire m2 $xc [expr {$y + 0.6}] $track($label,$gate)
    via 2 $xc $track($label,$gate)
}

longrow S0 MSD0 66.0 {vdd vdd} vdd {vdd}
longrow S1 M10 68.7 {vdd sa} vss {vdd sa vss}
longrow S2 M11 71.4 {sb sa} vss {sa sb vss}
longrow S3 M12 74.1 {sb x} vss {sb x vss}
longrow S4 MSD1 76.8 {vdd vdd} vdd {vdd}
set starts {S0 S1 S2 S3 S4}

# well and well ring round every pmos
set nbottom 51.6
set ntop 78.6
rect nwell 40.6 [expr {$nbottom - 0.4}] 103.4 [expr {$ntop + 0.4}]
ring n 41.0 $nbottom 103.0 $ntop

# decoupling column at the left edge, each cap level with the node it holds: C4 and C3 on
# vcm beside the divider's tap, C2 on nd, C1 on pg; top plates on the nodes
set capx 9.7
array set capy {C4 9.7 C3 31.1 C2 52.5 C1 73.9}
foreach name {C4 C3 C2 C1} {
    device $name cap_cmim {w 18.2 l 18.2 doports 0} $capx $capy($name)
}

# spines
set vssleft 20.0
set vddleft 21.0
set vcmx 25.5
set vddlink 79.6
spine vss 47.0 $ptiey $ptop {C O}
spine vss 81.2 $ptiey $ptop {Q T}
spine vss 57.5 43.0 43.0 [concat C O [lrange $starts 1 3]]
foreach x {47.0 81.2} {
    stack 1 4 $x $ptiey
    stack 1 4 $x [expr {$ptop - 0.08}]
}
foreach x {46.0 98.0} {
    spine vdd $x [expr {$nbottom + 0.08}] $vddlink [concat $mirrors $starts]
    stack 1 4 $x [expr {$nbottom + 0.08}]
    stack 1 4 $x [expr {$ntop - 0.08}]
}
spine pg 62.0 45.0 66.0 [concat $mirrors C]
spine pg [column M14 1] 41.0 41.0 {Q C}
spine nb 64.5 44.0 44.0 {A C}
hwire m3 $track(C,nb) [lindex $span(C,nb) 1] [lindex $span(T,nb) 0]
spine nd 66.5 49.0 49.0 {B O}
spine x 96.5 45.0 45.0 {T Q S3}
spine sa 99.5 70.0 70.0 {S1 S2}
spine sb 44.5 73.0 73.0 {S2 S3}
spine ibias_n 70.0 50.0 50.0 {O}

# nr from the rppd head up to the sources of M2
lassign $nrhead x y
stack 2 4 $x $y
spine nr $x $y $y {C}

# divider taps: vdd and vcm from the left heads, vss onto the ring
lassign [lindex $heads(vdd) 0] x y
stack 2 3 $x $y
hwire m3 $y $vddleft $x
via 3 $vddleft $y
set ytap 13.4
set xtap [expr {$xc - $head}]
stack 2 3 $xtap $ytap
hwire m3 $ytap $vcmx $xtap
via 3 $vcmx $ytap
set ring_left [expr {$xc - 44.12}]
stack 1 3 $ring_left 16.0
hwire m3 16.0 $vssleft $ring_left
via 3 $vssleft 16.0

# top plates: TopMetal1 straps to the spines of their nodes, down through a top via
foreach {name x y} [list C4 $vcmx 13.4 C3 $vcmx 23.2 C2 66.5 49.0 C1 62.0 66.0] {
    hwire m6 $y [expr {$capx + 7.0}] [expr {$x + 0.63}] 1.7
    topvia $x $y
    via 4 $x $y
}
vwire m4 $vcmx 13.25 23.35 0.3

# bottom plates: metal5 tabs at the right edge, onto the supply spines beside the column
foreach {name x y} [list C4 $vssleft 9.7 C3 $vddleft 31.1 C2 $vssleft 52.5 C1 $vddleft $vddlink] {
    rect m5 [expr {$capx + 9.5}] [expr {$y - 0.5}] [expr {$x + 0.4}] [expr {$y + 0.5}]
    via 4 $x $y
}
vwire m4 $vssleft 9.55 52.65 0.3
vwire m4 $vddleft [expr {$rowy0 + $rowpitch - 0.15}] [expr {$vddlink + 0.15}] 0.3

# vdd across the top of the well to the pmos spines
link $vddlink [expr {$capx + 9.5}] 98.15 {46.0 98.0}

# ports; ibias_p and ibias_n are taken where their drains meet, to keep them short
set x [column MP56 2]
rect m1 [expr {$x - 0.15}] 60.5 [expr {$x + 0.15}] 61.5
pin ibias_p m1 $x 61.0
pin ibias_n m4 70.0 49.8
pin vcm m4 $vcmx 18.0
pin vdd m4 $vddleft 40.0
pin vss m4 $vssleft 30.0

gds write build/layout/alkor_bias.gds
quit -noprompt
