# TICAB drawing procedures of the leaves drawn in rows of fingers (ticab_bias, ticab_sense)
# Each leaf script sources this file first; the leaf draws its own rows, routes and ports.

# Set the finger and routing geometry (um)
set sd 0.4
set ringwidth 0.41
set margin 1.2
set pitch 0.8
set trunkpitch 1.0

set terminals {}
set tracks {}
set trunks {}
set seen {}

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

# Paint a square contact centred on x, y
proc cut {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw a gate with its poly contact above the diffusion
proc gate {net x1 y0 w l} {
    global terminals
    set top [expr {$y0 + $w}]
    rect poly $x1 [expr {$y0 - 0.485}] [expr {$x1 + $l}] [expr {$top + 0.485}]
    rect li $x1 [expr {$top + 0.235}] [expr {$x1 + $l}] [expr {$top + 0.405}]
    rect m1 [expr {$x1 + 0.02}] [expr {$top + 0.19}] [expr {$x1 + $l - 0.02}] [expr {$top + 0.85}]
    rect pc [expr {$x1 + 0.08}] [expr {$top + 0.235}] [expr {$x1 + $l - 0.08}] [expr {$top + 0.405}]
    rect mcon [expr {$x1 + 0.08}] [expr {$top + 0.235}] [expr {$x1 + $l - 0.08}] [expr {$top + 0.405}]
    set x [expr {$x1 + $l / 2.0}]
    set y [expr {$top + 0.63}]
    cut via1 $x $y 0.26
    lappend terminals [list $net $x $y]
}

# Draw a diffusion contact strip centred on x
proc strip {net type x y0 w} {
    global terminals
    set contact [expr {$type eq "p" ? "mvpdc" : "mvndc"}]
    rect li [expr {$x - 0.085}] [expr {$y0 - 0.02}] [expr {$x + 0.085}] [expr {$y0 + $w + 0.02}]
    rect m1 [expr {$x - 0.145}] $y0 [expr {$x + 0.145}] [expr {$y0 + $w}]
    rect $contact [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y0 + $w - 0.06}]
    rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y0 + $w - 0.06}]
    if {$net ne ""} {
        set y [expr {$y0 + $w / 2.0}]
        cut via1 $x $y 0.26
        lappend terminals [list $net $x $y]
    }
}

# Draw one diffusion island from x; nets alternate strip and gate nets
proc island {type x y0 w l nets} {
    global sd
    set count [expr {([llength $nets] - 1) / 2}]
    set right [expr {$x + $count * ($l + $sd) + $sd}]
    rect [expr {$type eq "p" ? "mvpdiff" : "mvndiff"}] $x $y0 $right [expr {$y0 + $w}]
    for {set i 0} {$i <= $count} {incr i} {
        set xs [expr {$x + $sd / 2 + $i * ($l + $sd)}]
        strip [lindex $nets [expr {2 * $i}]] $type $xs $y0 $w
        if {$i < $count} {
            gate [lindex $nets [expr {2 * $i + 1}]] [expr {$xs + $sd / 2}] $y0 $w $l
        }
    }
    return $right
}

# Draw a dummy island tied to the ring side at ringx
proc dummy {type x y0 w l ringx} {
    global sd
    set right [expr {$x + 2 * $sd + $l}]
    rect [expr {$type eq "p" ? "mvpdiff" : "mvndiff"}] $x $y0 $right [expr {$y0 + $w}]
    strip "" $type [expr {$x + $sd / 2}] $y0 $w
    strip "" $type [expr {$right - $sd / 2}] $y0 $w
    rect poly [expr {$x + $sd}] [expr {$y0 - 0.485}] [expr {$x + $sd + $l}] [expr {$y0 + $w + 0.485}]
    set top [expr {$y0 + $w}]
    rect li [expr {$x + $sd}] [expr {$top + 0.235}] [expr {$x + $sd + $l}] [expr {$top + 0.405}]
    rect pc [expr {$x + $sd + 0.08}] [expr {$top + 0.235}] [expr {$x + $sd + $l - 0.08}] [expr {$top + 0.405}]
    rect mcon [expr {$x + $sd + 0.08}] [expr {$top + 0.235}] [expr {$x + $sd + $l - 0.08}] [expr {$top + 0.405}]
    rect m1 [expr {min($x, $ringx)}] [expr {$y0 - 0.3}] [expr {max($right, $ringx)}] [expr {$top + 0.85}]
    return $right
}

source [file join [file dirname [info script]] ring.tcl]

# Collect the nets of a row and of its ring
proc rownets {spec} {
    lassign $spec type ringnet dummies islands
    set nets [list $ringnet]
    foreach island $islands {
        lassign $island w l names
        foreach name $names {
            if {$name ne "" && [lsearch -exact $nets $name] < 0} {
                lappend nets $name
            }
        }
    }
    return $nets
}

# Draw one row of islands in its ring from x0, y; return the ring's outer box
proc row {spec x0 y} {
    global margin ringwidth sd terminals
    lassign $spec type ringnet dummies islands
    set r $ringwidth
    set wmax 0
    set lmax 0
    foreach island $islands {
        lassign $island w l
        set wmax [expr {max($wmax, $w)}]
        set lmax [expr {max($lmax, $l)}]
    }
    set inner1 [expr {$y + $r}]
    set y0 [expr {$inner1 + $margin}]
    set inner2 [expr {$y0 + $wmax + 0.85 + 0.6}]
    set left [expr {$x0 + $r}]
    set x [expr {$left + $margin}]

    # Place the islands, with a dummy at each end of a matched row
    if {$dummies} {
        lassign [lindex $islands 0] w l
        set x [expr {[dummy $type $x $y0 $w $l $left] + 1.0}]
    }
    foreach island $islands {
        lassign $island w l nets
        set x [expr {[island $type $x $y0 $w $l $nets] + 1.0}]
    }
    set right [expr {$x - 1.0 + $margin}]
    if {$dummies} {
        lassign [lindex $islands end] w l
        set right [expr {[dummy $type $x $y0 $w $l [expr {$x + 2 * $sd + $l + $margin}]] + $margin}]
    }
    ring [expr {$type eq "p" ? "n" : "p"}] $left $inner1 $right $inner2

    # Tie the ring from its top side
    set tx [expr {$right - 0.4}]
    set ty [expr {$inner2 + $r / 2}]
    cut via1 $tx $ty 0.26
    lappend terminals [list $ringnet $tx $ty]

    # Put the PMOS in their own well
    set outer [list $x0 $y [expr {$right + $r}] [expr {$inner2 + $r}]]
    if {$type eq "p"} {
        lassign $outer a b c d
        rect nwell [expr {$a - 0.4}] [expr {$b - 0.4}] [expr {$c + 0.4}] [expr {$d + 0.4}]
    }
    return $outer
}

# Route the terminals collected so far to tracks from y upward; return the channel top
# Each terminal rises in metal2 to its net's metal3 track, and a track with a trunk runs out to it.
proc channel {nets y} {
    global terminals pitch trunks tracks seen
    set ys {}
    set i 0
    foreach net $nets {
        dict set ys $net [expr {$y + 0.4 + $i * $pitch}]
        incr i
    }
    set low {}
    set high {}
    foreach terminal $terminals {
        lassign $terminal net x ty
        set yt [dict get $ys $net]
        rect m2 [expr {$x - 0.13}] [expr {min($ty, $yt) - 0.25}] [expr {$x + 0.13}] [expr {max($ty, $yt) + 0.25}]
        rect m2 [expr {$x - 0.16}] [expr {$yt - 0.25}] [expr {$x + 0.16}] [expr {$yt + 0.25}]
        cut via2 $x $yt 0.32
        dict lappend seen $net $x
        if {![dict exists $low $net] || $x < [dict get $low $net]} {
            dict set low $net $x
        }
        if {![dict exists $high $net] || $x > [dict get $high $net]} {
            dict set high $net $x
        }
    }
    foreach net $nets {
        set yt [dict get $ys $net]
        if {![dict exists $low $net]} {
            error "no terminal on $net"
        }
        set x1 [expr {[dict get $low $net] - 0.2}]
        set x2 [expr {max([dict get $high $net] + 0.2, $x1 + 0.8)}]
        if {[dict exists $trunks $net]} {
            set xt [dict get $trunks $net]
            set x1 [expr {min($x1, $xt - 0.25)}]
            set x2 [expr {max($x2, $xt + 0.25)}]
            cut via3 $xt $yt 0.4
        }
        rect m3 $x1 [expr {$yt - 0.2}] $x2 [expr {$yt + 0.2}]
        lappend tracks [list $net $x1 $yt $x2]
    }
    set terminals {}
    return [expr {$y + [llength $nets] * $pitch + 0.4}]
}

# Draw the trunks, and the pins of the ports at the bottom edge
proc trunks {ports} {
    global tracks trunks
    dict for {net xt} $trunks {
        set low {}
        set high {}
        foreach track $tracks {
            lassign $track name x1 yt x2
            if {$name eq $net} {
                if {$low eq "" || $yt < $low} {
                    set low $yt
                }
                if {$high eq "" || $yt > $high} {
                    set high $yt
                }
            }
        }
        set index [lsearch -exact $ports $net]
        if {$index >= 0} {
            set low 1.65
            cut via2 $xt 0.6 0.32
            rect m3 [expr {$xt - 0.3}] 0.3 [expr {$xt + 0.3}] 1.95
            cut via3 $xt 1.65 0.4
            if {$high eq ""} {
                set high [expr {$low + 0.4}]
            }
        }
        rect m4 [expr {$xt - 0.25}] [expr {$low - 0.2}] [expr {$xt + 0.25}] [expr {$high + 0.2}]
    }
}

# Give a trunk to every port and to every net shared by channels
proc plan {ports specs} {
    global trunks
    set trunks {}
    set count {}
    foreach spec $specs {
        foreach net $spec {
            dict incr count $net
        }
    }
    dict for {net n} $count {
        if {$n > 1 || [lsearch -exact $ports $net] >= 0} {
            dict set trunks $net 0.0
        }
    }
    foreach port $ports {
        dict set trunks $port 0.0
    }
}

# Move each trunk over the middle of its net's terminals, in order, keeping them and the pins apart
# Returns the pins, each below its port's trunk.
proc place {ports wide} {
    global trunks seen trunkpitch
    set order {}
    dict for {net xt} $trunks {
        set want 0.0
        if {[dict exists $seen $net]} {
            set xs [lsort -real [dict get $seen $net]]
            set want [lindex $xs [expr {[llength $xs] / 2}]]
        }
        lappend order [list $want $net]
    }
    set last -100.0
    set lastpin -100.0
    set pins {}
    foreach item [lsort -real -index 0 $order] {
        lassign $item want net
        set x [expr {max($want, $last + $trunkpitch)}]
        if {[lsearch -exact $ports $net] >= 0} {
            set w [expr {[lsearch -exact $wide $net] >= 0 ? 2.0 : 0.6}]
            set x [expr {max($x, $lastpin + 1.6 + $w / 2, $w / 2)}]
            lappend pins [list $net [expr {$x - $w / 2}] [expr {$x + $w / 2}]]
            set lastpin [expr {$x + $w / 2}]
        }
        dict set trunks $net $x
        set last $x
    }
    set sorted {}
    foreach port $ports {
        foreach pin $pins {
            if {[lindex $pin 0] eq $port} {
                lappend sorted $pin
            }
        }
    }
    return $sorted
}
