# TICAB drawing procedures of the output stage and the trim DAC (ticab_output, ticab_trimdac)
# Each leaf script sets its geometry and channel tracks, then sources this file.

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

# Drop a metal3 line from metal2 at y1..y2 to the net's track, with a via at each end
proc link {net x1 x2 y1 y2} {
    global track span
    lappend span($net) $x1 $x2
    lassign $track($net) t1 t2
    rect m3 $x1 [expr {min($t1, $y1)}] $x2 [expr {max($t2, $y2)}]
    rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.06}] [expr {$x2 - 0.1}] [expr {$y2 - 0.06}]
    rect via2 [expr {$x1 + 0.1}] [expr {$t1 + 0.1}] [expr {$x2 - 0.1}] [expr {$t2 - 0.1}]
}

# Draw a gate with its poly contact and metal1 pad above the diffusion
proc gate {x1 y0 w l} {
    set edge [expr {$y0 + $w}]
    rect poly $x1 [expr {$y0 - 0.485}] [expr {$x1 + $l}] [expr {$edge + 0.485}]
    rect li $x1 [expr {$edge + 0.235}] [expr {$x1 + $l}] [expr {$edge + 0.405}]
    rect m1 [expr {$x1 + 0.02}] [expr {$edge + 0.19}] [expr {$x1 + $l - 0.02}] [expr {$edge + 0.85}]
    rect pc [expr {$x1 + 0.08}] [expr {$edge + 0.235}] [expr {$x1 + $l - 0.08}] [expr {$edge + 0.405}]
    rect mcon [expr {$x1 + 0.08}] [expr {$edge + 0.235}] [expr {$x1 + $l - 0.08}] [expr {$edge + 0.405}]
    rect via1 [expr {$x1 + 0.1}] [expr {$edge + 0.5}] [expr {$x1 + $l - 0.1}] [expr {$edge + 0.76}]
}

# Draw a diffusion contact strip centred on x
proc strip {type x y0 w} {
    set contact [expr {$type eq "p" ? "mvpdc" : "mvndc"}]
    rect li [expr {$x - 0.085}] [expr {$y0 - 0.02}] [expr {$x + 0.085}] [expr {$y0 + $w + 0.02}]
    rect m1 [expr {$x - 0.145}] $y0 [expr {$x + 0.145}] [expr {$y0 + $w}]
    rect $contact [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y0 + $w - 0.06}]
    rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y0 + $w - 0.06}]
}

source [file join [file dirname [info script]] ring.tcl]

# Tie a ring's lower side to its rail through a pad below it
proc tie {net x y} {
    rect m1 [expr {$x - 0.5}] [expr {$y - 2.2}] [expr {$x + 0.5}] $y
    rect via1 [expr {$x - 0.3}] [expr {$y - 0.9}] [expr {$x + 0.3}] [expr {$y - 0.3}]
    rect m2 [expr {$x - 0.5}] [expr {$y - 2.2}] [expr {$x + 0.5}] [expr {$y - 0.2}]
    link $net [expr {$x - 0.4}] [expr {$x + 0.4}] [expr {$y - 2.2}] [expr {$y - 1.3}]
}

# Draw a single-finger device of length 0.5: source out to the left, drain to the right, gate above
proc single {type xl y0 w source gate drain} {
    global sd
    set l 0.5
    set diff [expr {$type eq "p" ? "mvpdiff" : "mvndiff"}]
    set xr [expr {$xl + 2 * $sd + $l}]
    set x1 [expr {$xl + $sd}]
    set ym [expr {$y0 + $w / 2.0}]
    set edge [expr {$y0 + $w}]
    rect $diff $xl $y0 $xr $edge
    gate $x1 $y0 $w $l
    strip $type [expr {$xl + $sd / 2}] $y0 $w
    strip $type [expr {$xr - $sd / 2}] $y0 $w

    # Source
    rect m1 [expr {$xl - 2.5}] [expr {$ym - 0.5}] [expr {$xl + $sd}] [expr {$ym + 0.5}]
    rect via1 [expr {$xl - 2.4}] [expr {$ym - 0.2}] [expr {$xl - 2.0}] [expr {$ym + 0.2}]
    rect m2 [expr {$xl - 2.5}] [expr {$ym - 0.4}] [expr {$xl - 0.8}] [expr {$ym + 0.4}]
    link $source [expr {$xl - 1.6}] [expr {$xl - 0.8}] [expr {$ym - 0.4}] [expr {$ym + 0.4}]

    # Drain
    rect m1 [expr {$xr - $sd}] [expr {$ym - 0.5}] [expr {$xr + 2.5}] [expr {$ym + 0.5}]
    rect via1 [expr {$xr + 2.0}] [expr {$ym - 0.2}] [expr {$xr + 2.4}] [expr {$ym + 0.2}]
    rect m2 [expr {$xr + 0.8}] [expr {$ym - 0.4}] [expr {$xr + 2.5}] [expr {$ym + 0.4}]
    link $drain [expr {$xr + 0.8}] [expr {$xr + 1.6}] [expr {$ym - 0.4}] [expr {$ym + 0.4}]

    # Gate
    set xc [expr {$x1 + $l / 2}]
    rect m2 [expr {$x1 - 0.3}] [expr {$edge + 0.4}] [expr {$x1 + $l + 0.3}] [expr {$edge + 2.0}]
    link $gate [expr {$xc - 0.4}] [expr {$xc + 0.4}] [expr {$edge + 1.2}] [expr {$edge + 2.0}]
}
