drc off
units microns
load alkor_dac
snap internal

source [file join [file dirname [info script]] draw.tcl]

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

# metal1 from the head of gate j to the via row, for a gate joined to its neighbour
proc stub {name j} {
    set xf [finger $name $j]
    set head [gatehead $name]
    set yv [expr {$head + [facing $name] * 0.3}]
    rect m1 [expr {$xf - 0.15}] [expr {$head + [facing $name] * 0.08}] [expr {$xf + 0.15}] $yv
    return $yv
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

# rows by their edge on the channel side, so that every gate head lies on one line
set ntop 7.3
set pbottom 12.92

proc nmos {name w nf x {joined 1}} {
    mos $name n $w 0.13 $nf $x [expr {$::ntop - $w / 2.0}] up $joined
}

proc pmos {name w nf x {joined 1}} {
    mos $name p $w 0.13 $nf $x [expr {$::pbottom + $w / 2.0}] down $joined
}

# supply rails: substrate ties below the nmos tracks, well ties above the pmos tracks and the
# vref strap above those
set substrate 0.08
set well [expr {$pbottom + 7.1}]
set strap [expr {$well + 1.0}]

# track heights below the nmos and above the pmos, and in the channel between the rows. The
# channel holds the clocks alone, clkd next to each row and one clkb track for both rows in
# the middle, so that neither clock crosses the other. The data gates of the keepers drop in
# metal4 onto tracks outside the rows, and only the gates beyond the clocked span use the
# channel. Outside the rows d and db border master only, and slave and slaveb lie side by
# side only where both cross the axis. slaveb takes the inner track on both sides and slave
# one further out, which balances the extra load of the bit inverter on slaveb between the
# two decisions.
set below {d 0.8 db 0.8 bit 0.8 master 1.8 masterb 2.8 slave 3.8 slaveb 4.8 transferb 5.85 transfer 5.85
           clkb 5.85 clkd 6.35}
set above [dict map {net y} {clkd 0.93 clkb 1.43 transferb 1.43 transfer 1.43 slaveb 2.5 masterb 3.5
                             slave 4.5 master 5.5 d 6.5 db 6.5 bit 6.5} {expr {$pbottom + $y}}]
set source [dict get $below masterb]
set drain [dict get $above masterb]
set nclock {clkd 8.5 clkb 10.1}
set pclock {clkd 11.7 clkb 10.1}
set channel {master 8.5 masterb 8.5 slaveb 9.3 slave 9.3 drivep 10.9 driven 10.9}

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

# gate j into the channel; a dash leaves a joined finger without a riser of its own, an x
# leaves the gate to be wired later, and a riser too short for the metal2 minimum area runs
# on past its track
proc gatenet {name j net} {
    if {$net in {- x}} { return }
    if {$net eq "."} {
        stub $name $j
        return
    }
    if {$net eq "clk"} {
        gate $name $j clk none 0.3
        return
    }
    if {[string index $net 0] eq "^"} {
        drop $name $j [string range $net 1 end]
        return
    }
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

proc place {name spec x} {
    lassign $spec w nf columns gates
    set joined [expr {[lsearch $gates -] >= 0 || [llength [lsort -unique $gates]] == 1}]
    if {[string index $name end] eq "N"} {
        nmos $name $w $nf $x $joined
        if {$w < 0.4} { grow $name }
    } else {
        pmos $name $w $nf $x $joined
    }
    set k 0
    foreach net $columns {
        hookup $name $k $net
        incr k
    }
    set j 0
    foreach net $gates {
        gatenet $name $j $net
        incr j
    }
}

# two neighbouring clock gates of a row joined in metal1 from their heads to the via row,
# which leaves no notch against the contact pads, with one riser from the middle to the
# row's clock track
proc cluster {net a ja b jb} {
    set xa [finger $a $ja]
    set xb [finger $b $jb]
    set yv [expr {[gatehead $a] + [facing $a] * 0.3}]
    rect m1 [expr {min($xa, $xb) - 0.15}] [expr {[gatehead $a] + [facing $a] * 0.08}] \
        [expr {max($xa, $xb) + 0.15}] [expr {$yv + [facing $a] * 0.105}]
    set xm [expr {($xa + $xb) / 2.0}]
    via 1 $xm $yv
    set clocks [expr {[facing $a] > 0 ? $::nclock : $::pclock}]
    set y [dict get $clocks $net]
    set far [expr {$yv + [facing $a] * max(abs($y - $yv) + 0.1, 0.8)}]
    vwire m2 $xm $yv $far
    via 2 $xm $y
    use $net $y $xm
}

# via2 and via3 over a via1, with metal3 grown to its minimum area, onto a metal4 spine
proc lift {x y} {
    via 2 $x $y
    hwire m3 $y [expr {$x - 0.375}] [expr {$x + 0.375}]
    via 3 $x $y
}

# gate j lifted onto metal4 at its via and carried away from the channel, over its own
# device, to its net's track below the nmos or above the pmos
proc drop {name j net} {
    set x [finger $name $j]
    set yv [gate $name $j $net none]
    vwire m2 $x [expr {$yv - [facing $name] * 0.1}] [expr {$yv + [facing $name] * 0.7}]
    lift $x $yv
    set y [expr {[facing $name] > 0 ? [below $net] : [above $net]}]
    vwire m4 $x [expr {min($y, $yv) - 0.15}] [expr {max($y, $yv) + 0.15}] 0.3
    via 3 $x $y
    use $net $y $x
}

# left half from the axis out: centre, then the nmos and the pmos, each as device, width,
# fingers, columns and gates listed from the left. The clocked devices are paired across
# the rows so that each row holds its clkd gates side by side next to the axis and its clkb
# gates side by side further out; a dot marks a clock gate joined to its neighbour and a
# caret a data gate that drops out of the channel
set stages {
    -1.53 M8N {0.3 2 {slaveb holds1n vss} {. ^slave}} M5P {0.5 2 {master holdm2p vdd} {. ^masterb}}
    -2.805 M2N {0.5 1 {d master} .} M7P {0.5 1 {transferb slaveb} .}
    -3.825 M7N {0.5 1 {transferb slaveb} .} M2P {0.5 1 {d master} .}
    -5.1 M5N {0.3 2 {vss holdm2n master} {^masterb .}} M8P {0.5 2 {vdd holds1p slaveb} {^slave .}}
    -8.375 M16N {0.3 1 {vss transferb} master} M16P {0.6 1 {vdd transferb} master}
    -9.395 M11N {0.5 1 {drivep vss} slaveb} M11P {1 1 {drivep vdd} slaveb}
    -10.415 M10N {0.5 1 {bit vss} slaveb} M10P {1 1 {bit vdd} slaveb}
    -14.35 M13N {2 2 {dacp vss dacp} {drivep drivep}}
        M13P {2 8 {vref dacp vref dacp vref dacp vref dacp vref} {- - - drivep drivep - - -}}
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
        set mark [expr {[string index $net 0] eq "^" ? "^" : ""}]
        set net [string trimleft $net ^]
        lappend swapped $mark[expr {[dict exists $::partner $net] ? [dict get $::partner $net] : $net}]
    }
    return $swapped
}

foreach {x nname nspec pname pspec} $stages {
    foreach name [list $nname $pname] spec [list $nspec $pspec] {
        place $name $spec $x
        set base [string range $name 0 end-1]
        if {![dict exists $twin $base]} { continue }
        lassign $spec w nf columns gates
        place [dict get $twin $base][string index $name end] \
            [list $w $nf [mirrored $columns] [mirrored $gates]] [expr {-$x}]
    }
}

foreach {net a ja b jb} {
    clkd M8N 0 M2N 0  clkb M7N 0 M5N 1  clkd M5P 0 M7P 0  clkb M2P 0 M8P 1
    clkd M9N 1 M3N 0  clkb M6N 0 M4N 0  clkd M4P 1 M6P 0  clkb M3P 0 M9P 0
} {
    cluster $net $a $ja $b $jb
}

# clock inverters on the axis; the clock input runs in metal2 beside its gates, away from
# the clkb gate of the second inverter
place M01N {0.3 2 {clkd vss clkb} {x clk}} 0
place M01P {0.6 2 {clkd vdd clkb} {x clk}} 0
set xclk [expr {[finger M01N 1] + 0.3}]
vwire m2 $xclk [expr {[gatehead M01N] + 0.3}] [expr {[gatehead M01P] - 0.3}]

# spines of the nets that have both nmos and pmos columns
proc spine_of {net x} {
    set heights [list [below $net] [above $net]]
    if {[dict exists $::channel $net]} { lappend heights [dict get $::channel $net] }
    if {[dict exists $::nclock $net]} { lappend heights [dict get $::nclock $net] [dict get $::pclock $net] }
    set heights [lsort -real $heights]
    spine $net $x [expr {[lindex $heights 0] - 0.15}] [expr {[lindex $heights end] + 0.15}] $heights
}

# data spines outside the clocked span, at least 1 um apart, with no net beside its partner
# or its inverse; master and slaveb sit over their own gate risers
foreach {net x} {d -5.9 transferb -6.9 master -8.375 slaveb -10.415 drivep -12.0 dacp -14.35} {
    spine_of $net $x
    spine_of [dict get $partner $net] [expr {-$x}]
}
spine_of bit -13.2
spine_of clkd -2.295
spine_of clkb [finger M01N 0]

# second inverter gates onto the clkb spine
foreach name {M01N M01P} {
    set x [finger $name 0]
    set yv [stub $name 0]
    via 1 $x $yv
    vwire m2 $x [expr {$yv - [facing $name] * 0.1}] [expr {$yv + [facing $name] * 0.7}]
    lift $x $yv
}

tracks

# substrate ties under the nmos tracks, well ties over the pmos, and the vref strap, 1 um
# wide, over all. The drivers sit in wells of their own on vref, as their bodies are on vref
# in the schematic, and the vref risers take in their ties
set edge 16.9
tie p [expr {-$edge}] [expr {$substrate - 0.08}] $edge [expr {$substrate + 0.08}]
tie n -10.75 [expr {$well - 0.08}] 10.75 [expr {$well + 0.08}]
rect nwell -11.15 [expr {$pbottom - 0.5}] 11.15 [expr {$well + 0.45}]
foreach {x1 x2} {-16.45 -12.2 12.2 16.45} {
    tie n $x1 [expr {$well - 0.08}] $x2 [expr {$well + 0.08}]
    rect nwell [expr {$x1 - 0.4}] [expr {$pbottom - 0.5}] [expr {$x2 + 0.4}] [expr {$well + 0.45}]
}
rect m3 [expr {-$edge}] [expr {$strap - 0.5}] $edge [expr {$strap + 0.5}]

# ports
pin d m4 -5.9 10.5
pin db m4 5.9 10.5
pin clk m2 $xclk [dict get $nclock clkb]
pin bit m4 -13.2 10.5
pin dacp m4 -14.35 10.5
pin dacn m4 14.35 10.5
pin vref m3 0 $strap
pin vdd m2 0 [expr {$well - 0.4}]
pin vss m2 0 1.0

gds write build/layout/alkor_dac.gds
quit -noprompt
