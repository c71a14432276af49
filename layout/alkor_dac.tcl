drc off
units microns
load alkor_dac
snap internal

proc um {value} { format %.3f $value }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# the kit's via procedures read the box in internal units
proc via {level x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    units internal
    sg13g2::via${level}_draw
    units microns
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

# substrate and well ties, contacts on the box centre line
proc tie {kind x1 y1 x2 y2} {
    rect ${kind}sc $x1 $y1 $x2 $y2
    rect ${kind}sd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

proc pin {net layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
    select area label
    port make
}

# rows by their edge on the channel side, so that every gate head lies on one line
set ntop 5.1
set pbottom 14.92

proc nmos {name w nf x {joined 1}} {
    mos $name n $w 0.13 $nf $x [expr {$::ntop - $w / 2.0}] up $joined
}

proc pmos {name w nf x {joined 1}} {
    mos $name p $w 0.13 $nf $x [expr {$::pbottom + $w / 2.0}] down $joined
}

# supply rails: substrate ties below the nmos tracks, well ties above the pmos tracks and the
# vref strap above those
set substrate 0.08
set well 19.9
set strap 20.9

# track heights for sources and drains below the nmos and above the pmos, and for the gates
# in the channel between the rows. The nmos gates take their clocks from the lower half of
# the channel and the pmos gates from the upper half, so that the two gate risers of a
# transmission gate never meet. clkb and clkd switch against each other and never lie side
# by side. Tracks are 1 um apart, because at the minimum space the sidewall capacitance
# between two metal3 lines is about three times a line's capacitance to the substrate.
set below {d 0.8 db 0.8 slaveb 1.7 slave 1.7}
set above {d 19.2 db 19.2 slaveb 18.3 slave 18.3}
set source 2.6
set drain 17.4
set nclock {clkb 6.0 clkd 8.0}
set pclock {clkb 12.0 clkd 14.0}
set channel {masterb 7.0 slaveb 9.0 drivep 10.0 driven 10.0 clk 10.0 slave 11.0 master 13.0}

proc below {net} { expr {[dict exists $::below $net] ? [dict get $::below $net] : $::source} }
proc above {net} { expr {[dict exists $::above $net] ? [dict get $::above $net] : $::drain} }

# column k of a device onto its rail or track; the stack nodes inside the keepers stay on the
# device, their metal2 grown to the minimum area
proc hookup {name k net} {
    set x [column $name $k]
    set end [stripend $name]
    lassign $::geometry($name) w l nf xc y side
    switch -glob -- $net {
        hold* { vwire m2 $x [expr {$y + [facing $name] * 0.1}] [expr {$y - [facing $name] * 0.7}] }
        vss {
            vwire m2 $x $end $::substrate
            via 1 $x $::substrate
        }
        vdd {
            vwire m2 $x $end $::well
            via 1 $x $::well
        }
        vref {
            vwire m2 $x $end $::strap
            via 1 $x $::well
            via 2 $x $::strap
        }
        default {
            if {[facing $name] > 0} { sd $name $k $net [below $net] } else { sd $name $k $net [above $net] }
        }
    }
}

# gate j into the channel; a dash leaves a joined finger without a riser of its own, and a
# riser too short for the metal2 minimum area runs on past its track
proc gatenet {name j net} {
    if {$net eq "-"} { return }
    set clocks [expr {[facing $name] > 0 ? $::nclock : $::pclock}]
    set y [expr {[dict exists $clocks $net] ? [dict get $clocks $net] : [dict get $::channel $net]}]
    set yv [gate $name $j $net $y]
    if {abs($y - $yv) < 0.72} {
        vwire m2 [finger $name $j] $yv [expr {$yv + [facing $name] * 0.8}]
    }
}

# the 0.3 um nmos columns are grown away from the channel to the metal1 minimum area
proc grow {name} {
    lassign $::geometry($name) w l nf x y side
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [column $name $k]
        rect m1 [expr {$xk - 0.15}] [expr {$y - 0.305}] [expr {$xk + 0.15}] [expr {$y + 0.105}]
    }
}

proc place {name nspec pspec x} {
    foreach row {N P} spec [list $nspec $pspec] {
        lassign $spec w nf columns gates
        set joined [expr {[lsearch $gates -] >= 0 || [llength [lsort -unique $gates]] == 1}]
        if {$row eq "N"} { nmos $name$row $w $nf $x $joined } else { pmos $name$row $w $nf $x $joined }
        if {$row eq "N" && $w < 0.4} { grow $name$row }
        set k 0
        foreach net $columns {
            hookup $name$row $k $net
            incr k
        }
        set j 0
        foreach net $gates {
            gatenet $name$row $j $net
            incr j
        }
    }
}

# left half from the axis out, the clocked devices first: device, centre, then width,
# fingers, columns and gates of the nmos and of the pmos, listed from the left
set stages {
    M5 -1.53 {0.3 2 {master holdm2n vss} {clkb masterb}} {0.5 2 {master holdm2p vdd} {clkd masterb}}
    M8 -3.06 {0.3 2 {slaveb holds1n vss} {clkd slave}} {0.5 2 {slaveb holds1p vdd} {clkb slave}}
    M2 -4.335 {0.5 1 {d master} clkd} {0.5 1 {d master} clkb}
    M7 -5.355 {0.5 1 {transferb slaveb} clkb} {0.5 1 {transferb slaveb} clkd}
    M16 -6.375 {0.3 1 {vss transferb} master} {0.6 1 {vdd transferb} master}
    M11 -7.395 {0.5 1 {drivep vss} slaveb} {1 1 {drivep vdd} slaveb}
    M10 -8.415 {0.5 1 {bit vss} slaveb} {1 1 {bit vdd} slaveb}
    M13 -12.35 {2 2 {dacp vss dacp} {drivep drivep}}
        {2 8 {vref dacp vref dacp vref dacp vref dacp vref} {- - - drivep drivep - - -}}
}

# the right half is the mirror image of the left with every net swapped for its partner; the
# bit inverter has no partner and its place on the right stays empty
set partner {d db master masterb transferb transfer slaveb slave drivep driven dacp dacn
             holdm2n holdm1n holdm2p holdm1p holds1n holds2n holds1p holds2p}
set partner [dict merge $partner [lreverse $partner]]
set twin {M5 M4 M8 M9 M2 M3 M16 M15 M7 M6 M11 M12 M13 M14}

proc mirrored {nets} {
    set swapped {}
    foreach net [lreverse $nets] {
        lappend swapped [expr {[dict exists $::partner $net] ? [dict get $::partner $net] : $net}]
    }
    return $swapped
}

foreach {name x nspec pspec} $stages {
    place $name $nspec $pspec $x
    if {![dict exists $twin $name]} { continue }
    foreach spec {nspec pspec} {
        lassign [set $spec] w nf columns gates
        set $spec [list $w $nf [mirrored $columns] [mirrored $gates]]
    }
    place [dict get $twin $name] $nspec $pspec [expr {-$x}]
}

# clock inverters on the axis, clkb on the left and clkd on the right
place M01 {0.3 2 {clkb vss clkd} {clk clkb}} {0.6 2 {clkb vdd clkd} {clk clkb}} 0

# spines of the nets that have both nmos and pmos columns
proc spine_of {net x} {
    set heights [list [below $net] [above $net]]
    if {[dict exists $::channel $net]} { lappend heights [dict get $::channel $net] }
    if {[dict exists $::nclock $net]} { lappend heights [dict get $::nclock $net] [dict get $::pclock $net] }
    set heights [lsort -real $heights]
    spine $net $x [expr {[lindex $heights 0] - 0.15}] [expr {[lindex $heights end] + 0.15}] $heights
}

foreach {net x} {clkb -1.25 master -2.8 slaveb -3.9 d -5.0 transferb -5.865 drivep -7.9 dacp -12.35} {
    spine_of $net $x
    spine_of [expr {[dict exists $partner $net] ? [dict get $partner $net] : "clkd"}] [expr {-$x}]
}
spine_of bit -8.92

tracks

# substrate ties under the nmos tracks, well ties over the pmos, and the vref strap, 1 um
# wide, over all. The drivers sit in wells of their own on vref, as their bodies are on vref
# in the schematic, and the vref risers take in their ties
set edge 14.9
tie p [expr {-$edge}] [expr {$substrate - 0.08}] $edge [expr {$substrate + 0.08}]
tie n -8.75 [expr {$well - 0.08}] 8.75 [expr {$well + 0.08}]
rect nwell -9.15 [expr {$pbottom - 0.5}] 9.15 [expr {$well + 0.45}]
foreach {x1 x2} {-14.45 -10.2 10.2 14.45} {
    tie n $x1 [expr {$well - 0.08}] $x2 [expr {$well + 0.08}]
    rect nwell [expr {$x1 - 0.4}] [expr {$pbottom - 0.5}] [expr {$x2 + 0.4}] [expr {$well + 0.45}]
}
rect m3 [expr {-$edge}] [expr {$strap - 0.5}] $edge [expr {$strap + 0.5}]

# ports
pin d m4 -5.0 10.5
pin db m4 5.0 10.5
pin clk m3 -0.255 [dict get $channel clk]
pin bit m4 -8.92 10.5
pin dacp m4 -12.35 10.5
pin dacn m4 12.35 10.5
pin vref m3 0 $strap
pin vdd m2 0 [expr {$well - 0.4}]
pin vss m2 0 1.0

gds write build/layout/alkor_dac.gds
quit -noprompt
