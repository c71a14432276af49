drc off
units microns
load alkor_ota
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
    global geometry
    device $name sg13_lv_${kind}mos [list w $w l $l nf $nf guard 0 conn_gates 1 \
        viagate 0 doports 0] $x $y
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
proc rise {name k y} {
    set x [column $name $k]
    vwire m2 $x [striptop $name] $y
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
    if {[llength [lsort -unique $tracks]] != [llength $tracks]} { error "row $label lists a track twice" }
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
            rise $name $k $track($label,[lindex $nets $k])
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

# folding sinks, cmfb tails and bias mirrors, all 3u/6u fingers on ibias_p; the
# folding node tracks are spaced wider to keep their load down
set pitch 0.45
set v vss
set A foldn
set B foldp
centred R6 n 3 6 56 10 0.3 vss [list [list MR6 10 \
    [list $v vbp2 $v ibias_p $v vtrim $v ibias_p $v vbp2 $v] ibias_p]] {ibias_p vss vbp2 vtrim}
centred R5 n 3 6 56 16.4 0.3 vss [list [list MR5 12 \
    [list $v cs1a $v cs2a $v ibias_p $v ibias_p $v cs2b $v cs1b $v] ibias_p]] \
    {cs1a vss cs2a ibias_p cs2b cs1b}
set pitch 0.8
centred R1 n 3 6 56 22.8 0.3 vss [list [list MR1 14 \
    [list $v $A $v $B $v $A $v $B $v $A $v $B $v $A $v] ibias_p]] {foldn vss foldp ibias_p}
centred R2 n 3 6 56 31.2 0.3 vss [list [list MR2 13 \
    [list $v $B $v $A $v $B $v $A $v $B $v $A $v $B] ibias_p]] {foldp vss foldn ibias_p}
centred R3 n 3 6 56 37.6 0.3 vss [list [list MR3 13 \
    [list $A $v $A $v $B $v $A $v $B $v $A $v $B $v] ibias_p]] {foldn vss foldp ibias_p}
centred R4 n 3 6 56 44 0.3 vss [list [list MR4 14 \
    [list $v $B $v $A $v $B $v $A $v $B $v $A $v $B $v] ibias_p]] {foldp vss foldn ibias_p}
set pitch 0.45

# substrate ring and a tie row across the middle
ring p 2.6 6.8 109.4 49.46
tie p 4.5 28.32 107.5 28.48

# dda degeneration, across the foot of the layout; the pins of the lower edge end above it,
# so that no wire crosses the resistor bodies
set piny 6.3
device RD1 rhigh {w 1 l 100 bar 0 doports 0} 56 1.6 90
device RD2 rhigh {w 1 l 100 bar 0 doports 0} 53 4.6 90

# steering switches and their inverters, one tile a bit under the trim array
proc steer {bit x y} {
    set small {l 0.13 guard 0 viagate 0 viasrc 0 viadrn 0 doports 0}
    device MS$bit sg13_lv_nmos [list w 0.5 nf 2 conn_gates 0 {*}$small] $x $y
    device MIN$bit sg13_lv_nmos [list w 0.3 nf 1 botc 0 {*}$small] [expr {$x + 2.6}] [expr {$y + 2.295}]
    device MIP$bit sg13_lv_pmos [list w 0.6 nf 1 topc 0 {*}$small] [expr {$x + 2.6}] [expr {$y + 4.205}]

    # trim on the left gate, trimb on the right one
    rect m1 [expr {$x - 1.45}] [expr {$y + 0.39}] [expr {$x - 0.2}] [expr {$y + 0.55}]
    rect m1 [expr {$x + 0.2}] [expr {$y - 0.55}] [expr {$x + 1.45}] [expr {$y - 0.39}]
    via 1 [expr {$x - 1.3}] [expr {$y + 0.47}]
    via 1 [expr {$x + 1.3}] [expr {$y - 0.47}]

    # the unused gate heads are grown to the metal1 minimum area
    rect m1 [expr {$x - 0.385}] [expr {$y - 0.8}] [expr {$x - 0.125}] [expr {$y - 0.39}]
    rect m1 [expr {$x + 0.125}] [expr {$y + 0.39}] [expr {$x + 0.385}] [expr {$y + 0.8}]

    # foldn and foldp down to their buses, tsrc up to its spine
    foreach k {-0.51 0 0.51} { via 1 [expr {$x + $k}] $y }
    vwire m2 [expr {$x - 0.51}] $y [expr {$y - 1.2}]
    via 2 [expr {$x - 0.51}] [expr {$y - 1.2}]
    vwire m2 [expr {$x + 0.51}] $y [expr {$y - 2.5}]
    via 2 [expr {$x + 0.51}] [expr {$y - 2.5}]
    vwire m2 $x $y [expr {$y + 6.0}]
    stack 2 4 $x [expr {$y + 6.0}]

    # inverter gates joined in metal1, trim brought over in metal3
    rect m1 [expr {$x + 2.47}] [expr {$y + 2.49}] [expr {$x + 2.73}] [expr {$y + 3.86}]
    vwire m2 [expr {$x - 1.3}] [expr {$y + 0.47}] [expr {$y + 3.2}]
    via 2 [expr {$x - 1.3}] [expr {$y + 3.2}]
    hwire m3 [expr {$y + 3.2}] [expr {$x - 1.3}] [expr {$x + 2.6}]
    stack 1 3 [expr {$x + 2.6}] [expr {$y + 3.2}]

    # inverter output to the right gate
    vwire m2 [expr {$x + 1.3}] [expr {$y - 0.47}] [expr {$y + 4.4}]
    foreach k {2.345 2.855} {
        rect m1 [expr {$x + $k - 0.15}] [expr {$y + 1.9}] [expr {$x + $k + 0.15}] [expr {$y + 2.305}]
    }
    foreach dy {2.2 4.3} {
        via 1 [expr {$x + 2.345}] [expr {$y + $dy}]
        hwire m2 [expr {$y + $dy}] [expr {$x + 1.3}] [expr {$x + 2.345}]
    }

    # inverter supplies
    via 1 [expr {$x + 2.855}] [expr {$y + 2.2}]
    vwire m2 [expr {$x + 2.855}] [expr {$y + 2.2}] [expr {$y - 1.85}]
    via 2 [expr {$x + 2.855}] [expr {$y - 1.85}]
    via 1 [expr {$x + 2.855}] [expr {$y + 4.3}]
    vwire m2 [expr {$x + 2.855}] [expr {$y + 4.3}] [expr {$y + 5.3}]
    via 2 [expr {$x + 2.855}] [expr {$y + 5.3}]

    # trim input down to a pin above the resistors
    vwire m2 [expr {$x - 1.3}] [expr {$y + 0.47}] [expr {$y - 3.1}]
    stack 2 4 [expr {$x - 1.3}] [expr {$y - 3.1}]
    vwire m4 [expr {$x - 1.3}] [expr {$y - 3.1}] $::piny 0.3
    pin trim$bit m4 [expr {$x - 1.3}] $::piny
}

set steery 53
set tilex {25.7 20.6 30.8 15.5 35.9}
for {set bit 0} {$bit < 5} {incr bit} { steer $bit [lindex $tilex $bit] $steery }
foreach {net dy} {foldn -1.2 vss -1.85 foldp -2.5 vdd 5.3} {
    set track(S,$net) [expr {$steery + $dy}]
    set span(S,$net) {13.7 39.2}
    hwire m3 $track(S,$net) 13.7 39.2
}
rect nwell 1 [expr {$steery + 3.6}] 47.5 [expr {$steery + 6.6}]

# cascode bias diode
row RB n 1.5 4 41.66 53 0.3 {{MNB2 1 {vbn2 vss} vbn2}} {vbn2 vss}

# nmos cascodes
centred C n 6 3 68 54.5 0.3 vss {{MNC1 4 {foldn outn foldn outn foldn} vbn2} \
    {MNC2 4 {foldp outp foldp outp foldp} vbn2}} {vbn2 vss foldn outn foldp outp}

# cmfb pairs
centred D n 5 1 97 53.5 0.3 vss {{MD1A 2 {cmx cs1a cmx} senp} {MD1B 2 {vcmfb cs1b vcmfb} vcm} \
    {MD2B 2 {vcmfb cs2b vcmfb} vcm} {MD2A 2 {cmx cs2a cmx} senn}} \
    {senp vcm senn vss cmx vcmfb cs1a cs1b cs2a cs2b}

# trim units: MPTR (r) and the five bits about the centre, inside a ring of dummies
set trimmap {
    "r r r 4 r r 4"
    "r 4 4 3 4 3 r"
    "r 4 3 2 2 4 r"
    "4 3 1 0 1 3 4"
    "r 4 2 2 3 4 r"
    "r 3 4 3 4 4 r"
    "4 r r 4 r r r"
}
set trimrows {}
set pitch 0.55
for {set j 0} {$j < 9} {incr j} {
    set cells {}
    for {set i 0} {$i < 9} {incr i} {
        if {$i == 0 || $i == 8 || $j == 0 || $j == 8} {
            lappend cells [list T${j}D$i 1 {vdd vdd} vdd]
            continue
        }
        set unit [lindex [lindex $trimmap [expr {7 - $j}]] [expr {$i - 1}]]
        if {$unit eq "r"} {
            lappend cells [list MPTR$j$i 1 {vtrim vdd} vtrim]
        } else {
            lappend cells [list MPU$unit$j$i 1 [list tsrc$unit vdd] vtrim]
        }
    }
    if {$j == 0 || $j == 8} { set tracks {vdd} } else { set tracks {vtrim vdd tsrc0 tsrc1 tsrc2 tsrc3 tsrc4} }
    row T$j p 1 4 3.0 [expr {60.5 + 4.8 * $j}] 0.42 $cells $tracks
    lappend trimrows T$j
}
set pitch 0.45
rect nwell 1 58.5 50 101.4
ring n 1.7 58.9 49.3 100.96

# a well tie across the middle channel, joined to the vdd columns that cross it
set tiey [expr {60.5 + 4.8 * 4 + 1.28}]
tie n 3.0 [expr {$tiey - 0.08}] 48.5 [expr {$tiey + 0.08}]
foreach name $members(T4) { via 1 [column $name 1] $tiey }

# top sources, cmfb loads, cascodes and the tail with its bias, centred over the cascodes
set p vdd
centred PT p 6 1 65.5 65.4 0.3 vdd [list [list MPT 11 \
    [list $p tail $p tail $p ibias_n $p tail $p tail $p vbn2] ibias_n]] {ibias_n vdd tail vbn2}
centred PC p 8 1 65.5 74.75 0.3 vdd {{MPC1 2 {srcn outn srcn} vbp2} {MPC2 2 {srcp outp srcp} vbp2}} \
    {vbp2 vdd srcn outn srcp outp}
row B3 p 1 2 72.0 74.75 0.3 {{MPB3 1 {vbp2 vdd} vbp2}} {vbp2 vdd}
centred PX p 2 1 65.5 83.1 0.3 vdd {{MPXA 4 {vdd cmx vdd cmx vdd} cmx} \
    {MPY 8 {vdd vcmfb vdd vcmfb vdd vcmfb vdd vcmfb vdd} vcmfb} {MPXB 4 {vdd cmx vdd cmx vdd} cmx}} \
    {cmx vcmfb vdd}
set n srcn
set q srcp
centred S1 p 2 1 65.5 87.0 0.3 vdd [list [list MPS1 16 \
    [list $p $n $p $q $p $q $p $n $p $n $p $q $p $q $p $n $p] vcmfb]] {vcmfb vdd srcn srcp}
centred S2 p 2 1 65.5 91.4 0.3 vdd [list [list MPS2 16 \
    [list $p $q $p $n $p $n $p $q $p $q $p $n $p $n $p $q $p] vcmfb]] {vcmfb vdd srcn srcp}
rect nwell 50 60.6 81.5 96.0
ring n 50.6 61.0 80.9 95.4

# input pair as a cross-quad in its own well, tied to the tail
set pitch 0.8
centred PA p 10 1 95 68.5 0.42 tail {{M1A 2 {tail foldn tail} inp} \
    {M2A 4 {tail foldp tail foldp tail} inn} {M1B 2 {tail foldn tail} inp}} {inp inn foldn tail foldp}
centred PB p 10 1 95 82.7 0.42 tail {{M2B 2 {tail foldp tail} inn} \
    {M1C 4 {tail foldn tail foldn tail} inp} {M2C 2 {tail foldp tail} inn}} {inp inn foldn tail foldp}
set pitch 0.45
rect nwell 84.3 61.7 105.7 92.85
ring n 85.0 62.3 105.0 92.2

# mim loads: top plates outp (CLP, CLD) and outn (CLN), bottom plates vss (CLP, CLN) and outn (CLD)
set capy 114.5
device CLP cap_cmim {w 20 l 20 doports 0} 49.1 $capy
device CLD cap_cmim {w 22 l 22 doports 0} 74.3 $capy
device CLN cap_cmim {w 20 l 20 doports 0} 99.5 $capy

# outp: top plates bridged over the left gap, down through a top via onto its spine
rect m6 58.8 [expr {$capy - 1.0}] 63.6 [expr {$capy + 1.0}]
topvia 61.2 $capy
via 4 61.2 $capy

# outn: the right top plate down through a top via onto the middle bottom plate
rect m6 86.77 [expr {$capy - 1.0}] 89.8 [expr {$capy + 1.0}]
topvia 87.4 $capy
rect m5 85.8 [expr {$capy - 0.31}] 87.71 [expr {$capy + 0.31}]
rect m5 62.0 104.0 63.0 104.4
via 4 62.2 104.2

# vss on tabs below the outer bottom plates, clear of the mim
foreach x {43.3 108.0} {
    rect m5 [expr {$x - 0.3}] 103.2 [expr {$x + 0.3}] 104.0
    via 4 $x 103.5
}

# spines through the mirror rows
set all {R6 R5 R1 R2 R3 R4}
foreach x {10 32 56 82 102} { spine vss $x 6.88 49.38 $all }
spine vss 43.3 6.88 103.5 [concat $all RB]
spine vss 108.0 6.88 103.5 {R1 R4}
spine ibias_p 45.0 $piny 44.0 $all
spine foldn 58.6 22.0 63.1 {R1 R2 R3 R4 C}
spine foldp 60.2 22.0 64.3 {R1 R2 R3 R4 C}
spine vbp2 59.4 12.0 79.4 {R6 PC}
spine vtrim 40.0 12.0 94.0 [concat R6 [lrange $trimrows 1 7]]
spine cs1a 5.76 1.6 49.6 {R5}
spine cs2a 2.76 4.6 50.2 {R5}
spine cs2b 103.24 4.6 60.0 {R5 D}
spine cs1b 106.24 1.6 60.0 {R5 D}

# substrate ring, middle tie and resistor rings onto the vss spines
foreach x {10 32 56 82 102} {
    stack 1 4 $x 6.88
    stack 1 4 $x 49.38
    stack 1 4 $x 28.4
}
foreach y {2.66 3.54} { stack 1 4 10 $y }
vwire m4 10 0 6.88 0.3
foreach {x y} {5.76 1.6 106.24 1.6 2.76 4.6 103.24 4.6} { stack 2 4 $x $y }

# steering tiles: folds, vss and vdd buses, tsrc up through the trim rows
spine foldn 58.6 51.8 51.8 {S}
spine foldp 60.2 50.5 50.5 {S}
foreach x {10 32} { spine vss $x 49.38 51.15 {S} }
for {set bit 0} {$bit < 5} {incr bit} {
    spine tsrc$bit [lindex $tilex $bit] 59.0 59.0 [lrange $trimrows 1 7]
}
foreach x {4.2 34.0 46.6} {
    spine vdd $x 58.3 100.96 [concat S $trimrows]
    stack 1 4 $x 58.98
    stack 1 4 $x 100.88
}

# cascode bias and cascode rows
spine vbn2 52.0 54.0 70.4 {RB C PT}
spine vss 56 49.38 58.6 {C}
spine vss 82 49.38 58.6 {C}
spine vss 102 49.38 58.0 {D}
spine outn 62.2 59.5 104.2 {C PC}
spine outp 61.2 59.95 $capy {C PC}

# cmfb row to the loads and top sources
link 49.6 5.76 93.5 {5.76 93.5}
link 50.2 2.76 95.0 {2.76 95.0}
spine cs1a 93.5 49.6 60.0 {D}
spine cs2a 95.0 50.2 60.0 {D}
spine cmx 96.5 57.5 61.9 {D}
spine vcmfb 98.0 57.5 62.5 {D}
link 61.9 71.0 96.5 {71.0 96.5}
link 62.5 72.0 98.0 {72.0 98.0}
spine cmx 71.0 61.9 84.8 {PX}
spine vcmfb 72.0 62.5 94.0 {PX S1 S2}
foreach {net x} {senp 89.5 vcm 90.3 senn 92.3} {
    spine $net $x $piny 58.0 {D}
    pin $net m4 $x $piny
}

# pmos stack: supplies, tail, sources between top sources and cascodes
foreach x {53.2 79.0} {
    spine vdd $x 61.08 100.8 {PT PC PX S1 S2}
    stack 1 4 $x 61.08
    stack 1 4 $x 95.48
}
spine vdd 73.6 76.35 79.85 {B3 PC}
spine vbp2 73.0 75.9 79.4 {B3 PC}
spine srcn 66.5 79.0 94.0 {PC S1 S2}
spine srcp 67.5 79.0 94.0 {PC S1 S2}
spine tail 74.0 63.7 70.0 {PT}
spine ibias_n 54.6 $piny 69.05 {PT}
link 63.7 74.0 102.8 {74.0 102.8}

# input pair
link 63.1 58.6 87.3 {58.6 87.3}
link 64.3 60.2 88.1 {60.2 88.1}
spine foldn 87.3 63.1 89.0 {PA PB}
spine foldp 88.1 64.3 89.0 {PA PB}
spine tail 102.8 62.38 92.12 {PA PB}
stack 1 4 102.8 62.38
stack 1 4 102.8 92.12
spine inp 89.1 72.0 89.0 {PA PB}
spine inn 89.9 72.6 89.0 {PA PB}
link 72.0 89.1 110.0 {89.1}
link 72.6 89.9 110.0 {89.9}

# vdd across the top of the pmos wells
link 100.8 1.0 81.0 {4.2 34.0 46.6 53.2 79.0}

# ports
pin ibias_p m4 45.0 $piny
pin ibias_n m4 54.6 $piny
pin vss m4 10 $piny
pin vdd m5 1.2 100.8
pin inp m5 109.8 72.0
pin inn m5 109.8 72.6
pin outp m6 60.0 $capy
pin outn m6 89.0 $capy

gds write build/layout/alkor_ota.gds
quit -noprompt
