drc off
units microns
load alkor_rnet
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
    global track span
    if {[llength [lsort -unique $tracks]] != [llength $tracks]} { error "row $label lists a track twice" }
    set x $left
    foreach cell $cells {
        lassign $cell name nf nets gate
        set width [expr {$nf * ($l + 0.38) + 0.3}]
        mos $name $kind $w $l $nf [expr {$x + $width / 2.0}] $y
        set x [expr {$x + $width + $gap}]
    }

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
}

proc rowwidth {l gap cells} {
    set total [expr {-$gap}]
    foreach cell $cells {
        set total [expr {$total + [lindex $cell 1] * ($l + 0.38) + 0.3 + $gap}]
    }
    return $total
}

# a row centred on x with a dummy at each end tied to the supply
proc centred {label kind w l x y gap supply cells tracks} {
    set cells [linsert $cells 0 [list ${label}DL 1 [list $supply $supply] $supply]]
    lappend cells [list ${label}DR 1 [list $supply $supply] $supply]
    set left [expr {$x - [rowwidth $l $gap $cells] / 2.0}]
    row $label $kind $w $l $left $y $gap $cells $tracks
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

set xc 74.0

# resistor array: eighteen rows of one rhigh segment each, bottom to top, with the nets
# at their left and right heads. The four paths share one centroid (A C B D D B C A
# D B C A A C B D, A from vinp, B from vinn, C from dacp, D from dacn), the p side ends
# at the left and the n side at the right, and the rows at both ends are dummies
set rows {
    {vss vss}
    {vinp ip1}
    {dacp dp1}
    {in1 vinn}
    {dn1 dacn}
    {dn1 dn2}
    {in1 in2}
    {dp2 dp1}
    {ip2 ip1}
    {dn3 dn2}
    {in3 in2}
    {dp2 dp3}
    {ip2 ip3}
    {ip ip3}
    {dp dp3}
    {in3 in}
    {dn3 dn}
    {vss vss}
}
set rowy0 4.0
set rowpitch 2.0
set head 67.84
set last [expr {[llength $rows] - 1}]

# channel tracks beside the heads, 0 nearest; each net takes its track between its
# highest and lowest rows, the outer ends run down to the pins and the inner ends up
# to the buses of the switches
array set lane {
    left,vinp 0 left,in1 0 left,dp2 0 left,ip 0
    left,dacp 1 left,dn1 1 left,ip2 1 left,dp 1
    left,dn3 2 left,in3 3
    right,vinn 0 right,dn2 0 right,dp3 0 right,in 0
    right,dacn 1 right,in2 1 right,ip3 1 right,dn 1
    right,ip1 2 right,dp1 3
}
set outer {vinp vinn dacp dacn}
array set bus {ip 41.2 in 41.2 dp 42.0 dn 42.0}
set piny 0.6

# spines of the switch block, mirrored about the centre line
set spinex {vgn -6.9 dp -5.4 ip -4.6 vss -2.6 calb -0.6 cal 0.6 vdd 2.6 in 4.6 dn 5.4 vgp 6.9}
foreach {net dx} $spinex { set sx($net) [expr {$xc + $dx}] }

set k 0
foreach pair $rows {
    set y [expr {$rowy0 + $k * $rowpitch}]
    device RS$k rhigh {w 1 l 135.2 bar 0 guard 0 doports 0} $xc $y 90
    foreach side {left right} net $pair sign {-1 1} {
        set x [expr {$xc + $sign * $head}]
        if {$net eq "vss"} {
            hwire m1 $y $x [expr {$xc + $sign * 69.3}] 0.29
            continue
        }
        lappend heads($side,$net) $y
    }
    incr k
}

foreach key [array names heads] {
    lassign [split $key ,] side net
    if {![info exists lane($key)]} { error "no channel track for $net on the $side" }
    set sign [expr {$side eq "left" ? -1 : 1}]
    set x [expr {$xc + $sign * (70.3 + 0.6 * $lane($key))}]
    set y1 [tcl::mathfunc::min {*}$heads($key)]
    set y2 [tcl::mathfunc::max {*}$heads($key)]
    if {$net in $outer} {
        set y1 $piny
        pin $net m3 $x [expr {$piny + 0.2}]
    }
    if {[info exists bus($net)]} {
        set y2 $bus($net)
        via 3 $x $y2
        hwire m4 $y2 $x $sx($net) 0.3
    }
    vwire m3 $x [expr {$y1 - 0.1}] [expr {$y2 + 0.1}]
    foreach y $heads($key) {
        hwire m2 $y [expr {$xc + $sign * $head}] $x
        via 2 $x $y
    }
}

# substrate ring round the array, joined below the switches to their ring
set arraytop [expr {$rowy0 + $last * $rowpitch + 2.1}]
ring p [expr {$xc - 69.46}] [expr {$rowy0 - 2.1}] [expr {$xc + 69.46}] $arraytop

# switches in the gap between the capacitors, mirrored about its centre line: input
# switches M1 to M4 and matching switches M5 to M8 beside the calibration short M9, M10
set pitch 0.45
set ynmos 46.5
set ypmos 57.5
centred SN n 2 0.5 $xc $ynmos 0.3 vss {
    {M5 1 {dp vgn} vdd} {M1 1 {vgn ip} calb} {M9 1 {ip in} cal} {M3 1 {in vgp} calb} {M7 1 {vgp dn} vdd}
} {vss vdd calb cal dp ip vgn vgp in dn}
centred SP p 2 0.5 $xc $ypmos 0.3 vdd {
    {M6 1 {dp vgn} vss} {M2 1 {vgn ip} cal} {M10 1 {ip in} calb} {M4 1 {in vgp} cal} {M8 1 {vgp dn} vss}
} {vdd vss cal calb dp ip vgn vgp in dn}

set nringtop [expr {$ynmos + 6.46}]
ring p [expr {$xc - 6.2}] [expr {$ynmos - 2.0}] [expr {$xc + 6.2}] $nringtop
foreach dx {-1.5 1.5} {
    vwire m1 [expr {$xc + $dx}] [expr {$arraytop - 0.1}] [expr {$ynmos - 1.9}] 0.3
}

# cal inverter above the switch pmos row, gates joined in metal1 between the devices
set yinvp [expr {$ypmos + 7.9}]
set yinvn [expr {$yinvp + 2.4}]
set small {l 0.13 nf 1 guard 0 viagate 0 viasrc 0 viadrn 0 doports 0}
device M12 sg13_lv_pmos [list w 1 botc 0 {*}$small] $xc $yinvp
device M11 sg13_lv_nmos [list w 0.5 topc 0 {*}$small] $xc $yinvn
set ygate [expr {0.5 * ($yinvp + 0.72 + $yinvn - 0.47)}]
vwire m1 $xc [expr {$yinvp + 0.64}] [expr {$yinvn - 0.39}] 0.26
hwire m1 $ygate $xc [expr {$sx(cal) + 0.15}] 0.26
stack 1 4 $sx(cal) $ygate

# calb on the left columns, supplies on the right
set left [expr {$xc - 0.255}]
set right [expr {$xc + 0.255}]
via 1 $left $yinvp
via 1 $left $yinvn
vwire m2 $left $yinvp $yinvn
hwire m2 $ygate $sx(calb) $left 0.38
stack 2 4 $sx(calb) $ygate
via 1 $right $yinvp
hwire m2 $yinvp $right $sx(vdd)
stack 2 4 $sx(vdd) $yinvp

# well round both pmos rows with a tie ring round the switches, and a substrate tie
# above the inverter nmos
set wellbottom [expr {$ypmos - 2.6}]
set welltop [expr {$yinvp + 1.6}]
rect nwell [expr {$xc - 6.7}] $wellbottom [expr {$xc + 6.7}] $welltop
ring n [expr {$xc - 6.2}] [expr {$wellbottom + 0.5}] [expr {$xc + 6.2}] [expr {$ypmos + 6.3}]
set ytie [expr {$yinvn + 1.2}]
tie p [expr {$xc - 3.0}] [expr {$ytie - 0.08}] [expr {$xc + 3.0}] [expr {$ytie + 0.08}]
vwire m1 $right $yinvn $ytie 0.26

# integrating capacitors, one a side of the gap, top plates on the virtual grounds and
# bottom plates on the outputs
set side 63.2
set plate [expr {$side + 1.2}]
set gap 16.0
set capbottom 43.0
set capy [expr {$capbottom + $plate / 2.0}]
set captop [expr {$capbottom + $plate}]
set capx(C1) [expr {$xc - $gap / 2.0 - $plate / 2.0}]
set capx(C3) [expr {$xc + $gap / 2.0 + $plate / 2.0}]
foreach name {C1 C3} {
    device $name cap_cmim [list w $side l $side wmax 75 lmax 75 doports 0] $capx($name) $capy
}

# virtual grounds: a TopMetal1 strap from each top plate into the gap, down through a
# top via onto its spine
set ystrap 54.0
foreach {net name sign} {vgn C1 -1 vgp C3 1} {
    set edge [expr {$capx($name) - $sign * ($side / 2.0 - 1.2)}]
    hwire m6 $ystrap $edge [expr {$sx($net) - $sign * 0.63}] 1.7
    topvia $sx($net) $ystrap
    via 4 $sx($net) $ystrap
    pin $net m6 [expr {$sx($net) + $sign * 1.5}] $ystrap
}

# outputs: a metal5 tab on each bottom plate at the top of the gap
foreach {net name sign} {outp C1 -1 outn C3 1} {
    set x [expr {$xc + $sign * ($gap / 2.0 + 3.0)}]
    rect m5 [expr {$x - 1.5}] [expr {$captop - 1.0}] [expr {$x + 1.5}] [expr {$captop + 1.0}]
    pin $net m5 $x [expr {$captop + 0.5}]
}

# spines of the switch block, with the supplies and cal up to the top edge
set both {SN SP}
set pintop [expr {max($captop, $ytie + 1.0)}]
spine vgn $sx(vgn) $ystrap $ystrap $both
spine vgp $sx(vgp) $ystrap $ystrap $both
foreach net {dp dn ip in} { spine $net $sx($net) $bus($net) $bus($net) $both }
spine cal $sx(cal) $ygate $pintop $both
spine calb $sx(calb) $ygate $ygate $both
spine vdd $sx(vdd) [expr {$wellbottom + 0.58}] $pintop $both
spine vss $sx(vss) $nringtop $pintop $both
stack 1 4 $sx(vss) [expr {$nringtop - 0.08}]
stack 1 4 $sx(vdd) [expr {$wellbottom + 0.58}]
stack 1 4 $sx(vss) $ytie

# ports at the top edge
pin vss m4 $sx(vss) [expr {$pintop - 0.3}]
pin vdd m4 $sx(vdd) [expr {$pintop - 0.3}]
pin cal m4 $sx(cal) [expr {$pintop - 0.3}]

gds write build/layout/alkor_rnet.gds
quit -noprompt
