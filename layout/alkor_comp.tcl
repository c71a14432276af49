drc off
units microns
load alkor_comp
snap internal

source [file join [file dirname [info script]] draw.tcl]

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
proc device {name generator parameters x y} {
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
    getcell $made($key) 0 child 0 0 parent [um $x] [um $y]
    identify $name
}

# a transistor placed by the centre of its diffusion, with its gate contacts on one side
# only (side up or down) and its source and drain columns in metal1 and metal2; the
# generator centres the cell on its outline, which the gate heads make lopsided
proc mos {name kind w l nf x y side {joined 1} {vias 100}} {
    global geometry
    if {$side eq "down"} {
        set heads {topc 0}
        set centre [expr {$y - 0.095}]
    } else {
        set heads {botc 0}
        set centre [expr {$y + 0.095}]
    }
    device $name sg13_lv_${kind}mos [list w $w l $l nf $nf guard 0 conn_gates $joined viagate 0 \
        viasrc $vias viadrn $vias doports 0 {*}$heads] $x $centre
    set geometry($name) [list $w $l $nf $x $y $side]
}

proc column {name k} {
    lassign $::geometry($name) w l nf x y side
    expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}
}

proc finger {name j} {
    lassign $::geometry($name) w l nf x y side
    expr {$x + ($j + 0.5 - $nf / 2.0) * ($l + 0.38)}
}

# +1 where the gates face up, -1 where they face down
proc facing {name} {
    lassign $::geometry($name) w l nf x y side
    expr {$side eq "up" ? 1 : -1}
}

# end of a metal2 strip on the source and drain side, and the gate contact row
proc stripend {name} {
    lassign $::geometry($name) w l nf x y side
    expr {$y - [facing $name] * max($w / 2.0 - 0.03, 0.145)}
}

proc gatehead {name} {
    lassign $::geometry($name) w l nf x y side
    expr {$y + [facing $name] * ($w / 2.0 + 0.22)}
}

# tracks are metal3 lines at a height, one net each, drawn at the end over all that uses them
proc use {net y x} {
    global tracks
    lappend tracks($net@$y) $x
}

# source or drain column k to the track of its net
proc sd {name k net y} {
    set x [column $name $k]
    vwire m2 $x [stripend $name] $y
    via 2 $x $y
    use $net $y $x
}

# gate j: metal1 from its head 0.3 um out, then via1 at dx beside the finger, metal2 to the
# track; a track of none stops at the via
proc gate {name j net y {dx 0}} {
    set xf [finger $name $j]
    set head [gatehead $name]
    set yv [expr {$head + [facing $name] * 0.3}]
    set xv [expr {$xf + $dx}]
    rect m1 [expr {$xf - 0.15}] [expr {$head + [facing $name] * 0.08}] [expr {$xf + 0.15}] $yv
    if {$dx != 0} { rect m1 $xf [expr {$yv - 0.105}] $xv [expr {$yv + 0.105}] }
    via 1 $xv $yv
    if {$y ne "none"} {
        vwire m2 $xv $yv $y
        via 2 $xv $y
        use $net $y $xv
    }
    return $yv
}

# metal4 down a net's tracks, which are stretched to reach it
proc spine {net x y1 y2 {heights {}}} {
    vwire m4 $x $y1 $y2 0.3
    foreach y $heights {
        via 3 $x $y
        use $net $y $x
    }
}

# two nets may share a height only where their spans keep the metal3 spacing apart
proc tracks {} {
    global tracks
    foreach key [array names tracks] {
        lassign [split $key @] net y
        set lo [expr {[tcl::mathfunc::min {*}$tracks($key)] - 0.15}]
        set hi [expr {[tcl::mathfunc::max {*}$tracks($key)] + 0.15}]
        # at least 0.75 um, for the metal3 minimum area
        set short [expr {max(0.0, 0.75 - ($hi - $lo)) / 2.0}]
        lappend spans($y) [list [expr {$lo - $short}] [expr {$hi + $short}] $net]
    }
    foreach y [array names spans] {
        set last {}
        foreach span [lsort -real -index 0 $spans($y)] {
            lassign $span x1 x2 net
            if {$last ne "" && $x1 < [lindex $last 1] + 0.21} {
                error "tracks [lindex $last 2] and $net overlap at y = $y"
            }
            hwire m3 $y $x1 $x2
            set last $span
        }
    }
}

proc ring {kind x1 y1 x2 y2} {
    tie $kind $x1 $y1 $x2 [expr {$y1 + 0.16}]
    tie $kind $x1 [expr {$y2 - 0.16}] $x2 $y2
    tie $kind $x1 $y1 [expr {$x1 + 0.16}] $y2
    tie $kind [expr {$x2 - 0.16}] $y1 $x2 $y2
}

# a dummy with its gate, source and drain on a metal1 plate, which runs out to the ring
proc dummy {name x y side ring} {
    mos $name n 1 0.2 1 $x $y $side 1 0
    set head [gatehead $name]
    set inner [expr {$y + [facing $name] * 0.35}]
    rect m1 [expr {$x - 0.44}] $inner [expr {$x + 0.44}] [expr {$head + [facing $name] * 0.08}]
    set level [expr {$head - [facing $name] * 0.05}]
    rect m1 $x [expr {$level - 0.13}] $ring [expr {$level + 0.13}]
}

set ring 6.3

# track heights: sources and drains of the pair, tail device, latch nmos and pmos; the gate
# channel between the nmos and pmos rows is shared, its decision and output pairs each
# between static shields so that both nets of a pair see the same neighbours
set below {drainn 1.0 drainp 1.45}
set pair {inn 4.125 inp 4.575}
set above {drainp 7.25 drainn 7.25}
set tail {vss 9.5 clk 9.95}
set nsd {drainp 10.4 drainn 10.4 decp 10.85 decn 10.85 setp 11.3 setn 11.3 qb 11.75 q 11.75 vss 12.2}
set shared {setp 14.75 setn 14.75 vss 15.2 decp 15.65 decn 16.1 shield 16.55 q 17.0 qb 17.45
            top 17.9 clk 18.35}
set psd {vdd 21.1 decp 21.55 decn 21.55 drainp 22.0 drainn 22.0 setp 22.45 setn 22.45 qb 22.9 q 22.9}

# input pair as a cross-quad of two rows facing each other across their gate channel, each
# row drain, finger, tail, finger, drain; the drains leave away from the channel and the
# tail runs straight up the axis to the tail device
set yb 2.6
set ya 6.1
mos PB n 1 0.2 2 0 $yb up 0
mos PA n 1 0.2 2 0 $ya down 0
foreach side {-1 1} {
    dummy DB$side [expr {$side * 1.47}] $yb down [expr {$side * $ring}]
    dummy DA$side [expr {$side * 1.47}] $ya up [expr {$side * $ring}]
}

# inp crosses inn once, at x = 0.8; inn runs on past its track at x = -0.8 and inp past
# its own at x = -1.3, so that both nets have the same metal and see the tail line alike
gate PB 0 inn [dict get $pair inn] -0.51
gate PB 1 inp [dict get $pair inp] 0.51
gate PA 0 inp [dict get $pair inp] -1.01
gate PA 1 inn [dict get $pair inn] 1.01
vwire m2 -0.8 [dict get $pair inn] 4.72
vwire m2 -1.3 3.98 [dict get $pair inp]

# metal3 shields on vss above and below the gate tracks, so that they see nothing of the
# drain tracks, which are laid out differently above and below; each drops to a dummy
foreach {y strap} {3.6 1.93 5.1 6.77} {
    hwire m3 $y -1.8 1.8
    foreach x {-1.75 1.75} {
        via 2 $x $y
        vwire m2 $x $y $strap
        via 1 $x $strap
    }
}

sd PB 0 drainn [dict get $below drainn]
sd PB 2 drainp [dict get $below drainp]
sd PA 0 drainp [dict get $above drainp]
sd PA 2 drainn [dict get $above drainn]
vwire m2 0 [stripend PB] 8.2

# tail device, clk joined at the top and taken up at both ends of its gate bar
set yt 8.2
mos MT n 1 0.13 2 0 $yt up 1
set bar [gatehead MT]
rect m1 -1.7 [expr {$bar - 0.08}] 1.7 [expr {$bar + 0.08}]
foreach x {-1.6 1.6} {
    via 1 $x $bar
    vwire m2 $x $bar [dict get $tail clk]
    via 2 $x [dict get $tail clk]
    use clk [dict get $tail clk] $x
}
sd MT 0 vss [dict get $tail vss]
sd MT 2 vss [dict get $tail vss]

# latch, inverter and nor transistors of each half; the right half is the mirror image of
# the left with every net swapped for its partner
set yl 13.2
set yp 19.95
foreach {side d dn drain set stack qb q} {-1 decp decn drainp setp stackqb qb q
                                          1 decn decp drainn setn stackq q qb} {
    set s [expr {$side < 0 ? "L" : "R"}]
    mos N3$s n 1 0.13 1 [expr {$side * 0.9}] $yl up
    mos NN$s n 0.3 0.13 3 [expr {$side * 2.82}] $yl up 0
    mos P5$s p 1 0.13 1 [expr {$side * 0.9}] $yp down
    mos P7$s p 0.5 0.13 2 [expr {$side * 2.565}] $yp down
    mos PN$s p 0.6 0.13 3 [expr {$side * 4.74}] $yp down 0

    # columns and gates of each device, listed for the left half from the outside in
    set columns [dict create \
        N3$s [list $drain $d] \
        NN$s [list $set vss $qb vss] \
        P5$s [list vdd $d] \
        P7$s [list $drain vdd $d] \
        PN$s [list $qb $stack vdd $set]]
    set gates [dict create NN$s [list $d $set $q] PN$s [list $set $q $d]]
    if {$side > 0} {
        dict for {name nets} $columns { dict set columns $name [lreverse $nets] }
        dict for {name nets} $gates { dict set gates $name [lreverse $nets] }
    }

    # nmos columns down, pmos columns up; the stack node has no track
    dict for {name nets} $columns {
        set heights [expr {[string index $name 0] eq "N" ? $nsd : $psd}]
        set k 0
        foreach net $nets {
            if {$net eq $stack} {
                set x [column $name $k]
                vwire m2 $x [expr {$yp - 0.27}] [expr {$yp + 0.6}]
            } else {
                sd $name $k $net [dict get $heights $net]
            }
            incr k
        }
    }

    # the 0.3 um nmos columns are grown to the metal1 minimum area
    for {set k 0} {$k < 4} {incr k} {
        set x [column NN$s $k]
        rect m1 [expr {$x - 0.15}] [expr {$yl - 0.305}] [expr {$x + 0.15}] [expr {$yl + 0.105}]
    }

    # gates into the shared channel; the latch gates of both rows share one metal2 line
    gate N3$s 0 $dn none
    gate P5$s 0 $dn [dict get $shared $dn]
    vwire m2 [finger N3$s 0] [expr {[gatehead N3$s] + 0.3}] [dict get $shared $dn]
    dict for {name nets} $gates {
        set j 0
        foreach net $nets {
            gate $name $j $net [dict get $shared $net]
            incr j
        }
    }
    gate P7$s [expr {$side < 0 ? 0 : 1}] clk [dict get $shared clk]
}

# substrate ring around the nmos, well and well ring around the pmos
set ptop 14.76
set nbottom 15.9
set ntop 23.71
ring p [expr {-$ring}] -0.08 $ring $ptop
rect nwell [expr {-$ring - 0.4}] [expr {$nbottom - 0.4}] [expr {$ring + 0.4}] [expr {$ntop + 0.44}]
ring n [expr {-$ring}] $nbottom $ring $ntop

# supplies and shields onto the rings; the lowest shield lies below the well ring and
# reaches down to the substrate ring
foreach x [list [expr {-$ring + 0.08}] [expr {$ring - 0.08}]] {
    foreach y [list [dict get $tail vss] [dict get $nsd vss]] {
        stack 1 3 $x $y
        use vss $y $x
    }
    foreach y [list [dict get $shared shield] [dict get $shared top] [dict get $psd vdd]] {
        stack 1 3 $x $y
        use vdd $y $x
    }
    set x [expr {$x < 0 ? -$ring + 0.3 : $ring - 0.3}]
    set y [dict get $shared vss]
    stack 1 2 $x [expr {$ptop - 0.08}]
    vwire m2 $x [expr {$ptop - 0.08}] $y
    via 2 $x $y
    use vss $y $x
}

# spines through the gaps between the transistors, each net on its own side of the axis
foreach {side drain d set qb} {-1 drainp decp setp qb 1 drainn decn setn q} {
    spine $drain [expr {$side * 2.4}] 0.85 [expr {[dict get $psd $drain] + 0.15}] \
        [list [dict get $below $drain] [dict get $above $drain] [dict get $nsd $drain] [dict get $psd $drain]]
    spine $d [expr {$side * 1.6}] 10.7 [expr {[dict get $psd $d] + 0.15}] \
        [list [dict get $nsd $d] [dict get $shared $d] [dict get $psd $d]]
    spine $set [expr {$side * 3.2}] 11.15 [expr {[dict get $psd $set] + 0.15}] \
        [list [dict get $nsd $set] [dict get $shared $set] [dict get $psd $set]]
    spine $qb [expr {$side * 4.0}] 11.6 24.8 [list [dict get $nsd $qb] [dict get $shared $qb] [dict get $psd $qb]]
}
spine clk 0 9.8 24.8 [list [dict get $tail clk] [dict get $shared clk]]

tracks

# ports
pin inp m3 -1.3 [dict get $pair inp]
pin inn m3 1.3 [dict get $pair inn]
pin clk m4 0 24.65
pin q m4 4.0 24.65
pin qb m4 -4.0 24.65
pin vdd m3 0 [dict get $psd vdd]
pin vss m3 0 [dict get $tail vss]

gds write build/layout/alkor_comp.gds
quit -noprompt
