# TICAB drawing procedures of the leaves drawn as one row of devices above a channel
# (ticab_insw, ticab_ls, ticab_dvdd_ok). Each leaf script sources this file first.

# Set the device and channel geometry (um)
set sd 0.29
set gap 0.6
set ringwidth 0.41
set pitch 0.8
set channel 1.6

set stubs {}
set tracks {}

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

# Label a port or net on metal
proc pin {name layer x1 y1 x2 y2 {index 0}} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# Draw a diffusion contact strip centred on x
proc strip {type x y0 w} {
    set contact [expr {$type eq "p" ? "mvpdc" : "mvndc"}]
    rect li [expr {$x - 0.085}] [expr {$y0 - 0.02}] [expr {$x + 0.085}] [expr {$y0 + $w + 0.02}]
    rect m1 [expr {$x - 0.145}] $y0 [expr {$x + 0.145}] [expr {$y0 + $w}]
    rect $contact [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y0 + $w - 0.06}]
    rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y0 + $w - 0.06}]
}

# Place a via1 with its metal2 carried 0.03 um further up and down (met2.5)
proc via1 {x1 y1 x2 y2} {
    rect via1 $x1 $y1 $x2 $y2
    rect m2 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
}

# Record a metal2 stub from a terminal at (x, top) down to its net
proc stub {net x top} {
    global stubs
    lappend stubs [list $net $x $top]
}

# Draw one transistor with its gate contacted below the diffusion
# A source or drain on the ring's net runs up to the ring in metal1, every other terminal
# drops a metal2 stub to the channel. A gate on a diffusion net is tied to it in metal1.
proc fet {type x y0 w l nets ringnet ringtop} {
    global sd
    lassign $nets left gate right
    set diff [expr {$type eq "p" ? "mvpdiff" : "mvndiff"}]
    set gx [expr {$x + $sd}]
    set cx [expr {$gx + $l / 2.0}]
    rect $diff $x $y0 [expr {$gx + $l + $sd}] [expr {$y0 + $w}]
    rect poly $gx [expr {$y0 - 0.13}] [expr {$gx + $l}] [expr {$y0 + $w + 0.13}]

    # Contact a long gate over 0.5 um only, at its middle or at the end tied to a strip
    # A contact along the whole gate couples the gate's net into the well below it.
    set c1 $gx
    set c2 [expr {$gx + $l}]
    if {$l > 1} {
        if {$gate eq $left} {
            set cx [expr {$gx + 0.45}]
        } elseif {$gate eq $right} {
            set cx [expr {$gx + $l - 0.45}]
        }
        set c1 [expr {$cx - 0.25}]
        set c2 [expr {$cx + 0.25}]
    }
    rect poly $c1 [expr {$y0 - 0.485}] $c2 $y0
    rect li $c1 [expr {$y0 - 0.405}] $c2 [expr {$y0 - 0.235}]
    rect pc [expr {$c1 + 0.08}] [expr {$y0 - 0.405}] [expr {$c2 - 0.08}] [expr {$y0 - 0.235}]
    rect mcon [expr {$c1 + 0.08}] [expr {$y0 - 0.405}] [expr {$c2 - 0.08}] [expr {$y0 - 0.235}]
    rect m1 [expr {$c1 + 0.02}] [expr {$y0 - 0.85}] [expr {$c2 - 0.02}] [expr {$y0 - 0.19}]

    set xs [dict create $left [expr {$x + $sd / 2}] $right [expr {$gx + $l + $sd / 2}]]
    foreach side [list $left $right] {
        set sx [dict get $xs $side]
        strip $type $sx $y0 $w
        if {$side eq $ringnet} {
            rect m1 [expr {$sx - 0.145}] [expr {$y0 + $w}] [expr {$sx + 0.145}] $ringtop
        } elseif {$side ne $gate} {
            via1 [expr {$sx - 0.13}] [expr {$y0 + 0.08}] [expr {$sx + 0.13}] [expr {$y0 + 0.34}]
            stub $side $sx [expr {$y0 + 0.34}]
        }
    }

    if {[dict exists $xs $gate]} {
        set sx [dict get $xs $gate]
        rect m1 [expr {$sx - 0.145}] [expr {$y0 - 0.85}] [expr {$sx + 0.145}] [expr {$y0 + 0.2}]
        rect m1 [expr {min($sx, $cx)}] [expr {$y0 - 0.85}] [expr {max($sx, $cx)}] [expr {$y0 - 0.19}]
        if {$gate ne $ringnet} {
            via1 [expr {$sx - 0.13}] [expr {$y0 + 0.08}] [expr {$sx + 0.13}] [expr {$y0 + 0.34}]
            stub $gate $sx [expr {$y0 + 0.34}]
        }
    } else {
        via1 [expr {$cx - 0.15}] [expr {$y0 - 0.76}] [expr {$cx + 0.15}] [expr {$y0 - 0.5}]
        stub $gate $cx [expr {$y0 - 0.5}]
    }
    return [expr {$gx + $l + $sd}]
}

source [file join [file dirname [info script]] ring.tcl]

# Draw a row of transistors inside one ring, from the inner left edge x
# Returns the inner right edge.
proc group {type x y0 ringtop ringnet devices} {
    global gap
    set x [expr {$x + 0.5}]
    foreach device $devices {
        lassign $device w l nets
        set x [expr {[fet $type $x $y0 $w $l $nets $ringnet $ringtop] + $gap}]
    }
    return [expr {$x - $gap + 0.5}]
}

# Tie a ring to a net through a stub at x on its bottom side
proc tap {net x ringbottom} {
    global ringwidth
    set y [expr {$ringbottom - $ringwidth / 2}]
    via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    stub $net $x [expr {$y + 0.13}]
}

# Draw the stubs, the channel tracks and the pins
# A port's pin sits at the foot of one of its stubs (ports: net, then order, width and stub).
# A net met only there gets no track.
proc route {ports order} {
    global stubs channel pitch tracks
    set index 0
    foreach row $order {
        foreach net $row {
            set y($net) [expr {$channel + $index * $pitch}]
        }
        incr index
    }
    foreach entry $stubs {
        lassign $entry net x top
        if {![info exists seen($net)]} {
            set seen($net) 0
        }
        set has [info exists y($net)]
        set bottom [expr {$has ? $y($net) + 0.01 : ""}]
        if {[dict exists $ports $net]} {
            lassign [dict get $ports $net] number width which
            if {$which == $seen($net)} {
                set bottom 0
                pin $net m2 [expr {$x - $width / 2}] 0 [expr {$x + $width / 2}] 1.0 $number
                puts [format "pin %s at x = %.3f to %.3f um" $net [expr {$x - $width / 2}] [expr {$x + $width / 2}]]
            }
        }
        incr seen($net)
        if {$bottom eq ""} {
            error "no track for $net"
        }
        rect m2 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] $top
        if {$has} {
            set yc [expr {$y($net) + 0.2}]
            rect via2 [expr {$x - 0.14}] [expr {$yc - 0.14}] [expr {$x + 0.14}] [expr {$yc + 0.14}]
            rect m2 [expr {$x - 0.14}] [expr {$yc - 0.185}] [expr {$x + 0.14}] [expr {$yc + 0.185}]
            lappend span($net) $x
        }
    }
    foreach net [concat {*}$order] {
        set xs [lsort -real $span($net)]
        set y1 $y($net)
        rect m3 [expr {[lindex $xs 0] - 0.2}] $y1 [expr {[lindex $xs end] + 0.2}] [expr {$y1 + 0.4}]
        dict set tracks $net [list [lindex $xs 0] $y1 [lindex $xs end] [expr {$y1 + 0.4}]]
    }
}

# Label an internal net on its track, over the track's first via
proc name {net} {
    global tracks
    lassign [dict get $tracks $net] x1 y1 x2 y2
    pin $net m3 [expr {$x1 - 0.14}] $y1 [expr {$x1 + 0.14}] $y2
}

# Bring a supply pin up to the bottom side of a ring, from x1 to x2
proc rail {net index x1 x2 ringbottom ringx} {
    global ringwidth
    set y1 [expr {$ringbottom - $ringwidth}]
    rect m2 $x1 0 $x2 $ringbottom
    rect m1 [expr {min($x1, $ringx)}] $y1 [expr {max($x2, $ringx)}] $ringbottom
    rect via1 [expr {$x1 + 0.1}] [expr {$y1 + 0.05}] [expr {$x2 - 0.1}] [expr {$ringbottom - 0.05}]
    pin $net m2 $x1 0 $x2 1.0 $index
    puts [format "pin %s at x = %.3f to %.3f um" $net $x1 $x2]
}

