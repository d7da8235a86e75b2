# TICAB input pairs

# Set the finger geometry (um)
set sd 0.29
set gap 0.4
set pad 0.85
set ringwidth 0.41

# Place the buses over the diffusion, as a fraction of the finger width
array set level {pbot_r 0.8 ntop_r 0.8 tp 0.5 tn 0.5 pbot_l 0.2 ntop_l 0.2}

set buses {}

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

# Draw a gate and its poly contact on top or bottom
proc gate {x1 y0 w l side} {
    global pad
    rect poly $x1 [expr {$y0 - 0.485}] [expr {$x1 + $l}] [expr {$y0 + $w + 0.485}]
    if {$side eq "top"} {
        set edge [expr {$y0 + $w}]
        set sign 1
    } else {
        set edge $y0
        set sign -1
    }
    set c1 [expr {$edge + $sign * 0.235}]
    set c2 [expr {$edge + $sign * 0.405}]
    set m1 [expr {$edge + $sign * 0.19}]
    set m2 [expr {$edge + $sign * $pad}]
    set v1 [expr {$edge + $sign * 0.5}]
    set v2 [expr {$edge + $sign * 0.76}]
    rect li $x1 $c1 [expr {$x1 + $l}] $c2
    rect m1 [expr {$x1 + 0.02}] $m1 [expr {$x1 + $l - 0.02}] $m2
    rect pc [expr {$x1 + 0.08}] $c1 [expr {$x1 + $l - 0.08}] $c2
    rect mcon [expr {$x1 + 0.08}] $c1 [expr {$x1 + $l - 0.08}] $c2
    return [list $v1 $v2]
}

# Draw a diffusion contact strip centred on x
proc strip {type x y0 w} {
    set contact [expr {$type eq "p" ? "mvpdc" : "mvndc"}]
    rect li [expr {$x - 0.085}] [expr {$y0 - 0.02}] [expr {$x + 0.085}] [expr {$y0 + $w + 0.02}]
    rect m1 [expr {$x - 0.145}] $y0 [expr {$x + 0.145}] [expr {$y0 + $w}]
    rect $contact [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y0 + $w - 0.06}]
    rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y0 + $w - 0.06}]
}

# Draw a dummy finger tied to the ring, between x1 and x2
proc dummy {type x1 x2 y0 w l ringx} {
    global sd pad
    set diff [expr {$type eq "p" ? "mvpdiff" : "mvndiff"}]
    rect $diff $x1 $y0 $x2 [expr {$y0 + $w}]
    gate [expr {$x1 + $sd}] $y0 $w $l top
    strip $type [expr {$x1 + $sd / 2}] $y0 $w
    strip $type [expr {$x2 - $sd / 2}] $y0 $w
    rect m1 [expr {min($x1, $ringx)}] [expr {$y0 - $pad}] [expr {max($x2, $ringx)}] [expr {$y0 + $w + $pad}]
}

# Draw one row of fingers centred on x = 0
# nets alternates diffusion and gate nets; inn_i gates are contacted at the bottom.
# Rail strips run down to the ring, and a strip on its neighbour's gate net makes a diode.
proc row {type y0 w l nets ring} {
    global sd gap pad level buses
    lassign $ring rx1 ry1 rx2 ry2
    set count [expr {([llength $nets] - 1) / 2}]
    set length [expr {$count * ($l + $sd) + $sd}]
    set left [expr {-$length / 2}]
    set right [expr {$length / 2}]
    set diff [expr {$type eq "p" ? "mvpdiff" : "mvndiff"}]
    set rail [expr {$type eq "p" ? "vdd" : "vss"}]
    set height [expr {min(1.0, 0.15 * $w)}]

    # Draw the diffusion and end dummies
    rect $diff $left $y0 $right [expr {$y0 + $w}]
    set span [expr {2 * $sd + $l}]
    dummy $type [expr {$left - $gap - $span}] [expr {$left - $gap}] $y0 $w $l $rx1
    dummy $type [expr {$right + $gap}] [expr {$right + $gap + $span}] $y0 $w $l $rx2

    # Draw the gates and their buses
    set gatebus {}
    for {set i 0} {$i < $count} {incr i} {
        set net [lindex $nets [expr {2 * $i + 1}]]
        set x1 [expr {$left + $sd + $i * ($l + $sd)}]
        set side [expr {$net eq "inn_i" ? "bottom" : "top"}]
        lassign [gate $x1 $y0 $w $l $side] v1 v2
        rect via1 [expr {$x1 + 0.1}] [expr {min($v1, $v2)}] [expr {$x1 + $l - 0.1}] [expr {max($v1, $v2)}]
        dict set gatebus $net $side
    }
    dict for {net side} $gatebus {
        if {$side eq "top"} {
            set b1 [expr {$y0 + $w + 0.35}]
            set b2 [expr {$y0 + $w + $pad}]
        } else {
            set b1 [expr {$y0 - $pad}]
            set b2 [expr {$y0 - 0.35}]
        }
        rect m2 $left $b1 $right $b2
        lappend buses [list $net $left $b1 $right $b2]
    }

    # Contact the sources and drains
    for {set i 0} {$i <= $count} {incr i} {
        set net [lindex $nets [expr {2 * $i}]]
        set x [expr {$left + $sd / 2 + $i * ($l + $sd)}]
        strip $type $x $y0 $w
        if {$net eq $rail} {
            rect m1 [expr {$x - 0.145}] $ry1 [expr {$x + 0.145}] $y0
        } elseif {[info exists level($net)]} {
            set b1 [expr {$y0 + $level($net) * $w - $height / 2}]
            set b2 [expr {$b1 + $height}]
            rect m2 $left $b1 $right $b2
            rect via1 [expr {$x - 0.13}] [expr {$b1 + 0.03}] [expr {$x + 0.13}] [expr {$b2 - 0.03}]
            if {[lsearch -exact $buses [list $net $left $b1 $right $b2]] < 0} {
                lappend buses [list $net $left $b1 $right $b2]
            }
        } elseif {$net eq [lindex $nets [expr {2 * $i + 1}]]} {
            set x1 [expr {$x + $sd / 2}]
            rect m1 [expr {$x - 0.145}] [expr {$y0 + $w}] [expr {$x1 + 0.02}] [expr {$y0 + $w + $pad}]
        }
    }
}

source [file join [file dirname [info script]] common ring.tcl]

# Draw a tap bar across the ring, centred on y
proc bar {type x1 x2 y} {
    global ringwidth
    set tap [expr {$type eq "p" ? "mvpsd" : "mvnsd"}]
    set contact [expr {$type eq "p" ? "mvpsc" : "mvnsc"}]
    set y1 [expr {$y - $ringwidth / 2}]
    set y2 [expr {$y + $ringwidth / 2}]
    foreach layer [list $tap li m1] {
        rect $layer $x1 $y1 $x2 $y2
    }
    foreach layer [list $contact mcon] {
        rect $layer [expr {$x1 + 0.3}] [expr {$y1 + 0.12}] [expr {$x2 - 0.3}] [expr {$y2 - 0.12}]
    }
}

# Join every bus of a net to a vertical metal3 trunk at x
# A trunk given a partner net spans the partner's buses too, so both see the same length.
proc trunk {net x {partner ""}} {
    global buses
    set low {}
    set high {}
    foreach bus $buses {
        lassign $bus name x1 y1 x2 y2
        if {$name ne $net && $name ne $partner} {
            continue
        }
        if {$name eq $net} {
            rect m2 [expr {min($x1, $x - 0.5)}] $y1 [expr {max($x2, $x + 0.5)}] $y2
            rect via2 [expr {$x - 0.3}] [expr {$y1 + 0.06}] [expr {$x + 0.3}] [expr {$y2 - 0.06}]
        }
        if {$low eq "" || $y1 < $low} {
            set low $y1
        }
        if {$high eq "" || $y2 > $high} {
            set high $y2
        }
    }
    if {$low eq ""} {
        error "no bus for $net"
    }
    rect m3 [expr {$x - 0.4}] $low [expr {$x + 0.4}] $high
    return [list [expr {$x - 0.4}] $low [expr {$x + 0.4}] $high]
}

# Find the bus of a net between two heights
proc bus {net y1 y2} {
    global buses
    foreach bus $buses {
        lassign $bus name bx1 by1 bx2 by2
        if {$name eq $net && $by1 >= $y1 && $by2 <= $y2} {
            return [list $bx1 $by1 $bx2 $by2]
        }
    }
    error "no bus for $net"
}

# Draw the leaf
proc build {} {
    # Draw the NMOS rows from the bottom, inside a p-tap ring
    # Five pair rows alternate ABBA and BAAB, so both devices share one centroid in x and in y.
    puts "ticab_input: NMOS array"
    set nring {-23.285 0.41 23.285 46.01}
    ring p {*}$nring
    set abba {ntop_l inn_i tn inp_i ntop_r inp_i tn inn_i ntop_l inn_i tn inp_i ntop_r inp_i tn inn_i ntop_l}
    set baab {ntop_r inp_i tn inn_i ntop_l inn_i tn inp_i ntop_r inp_i tn inn_i ntop_l inn_i tn inp_i ntop_r}
    row n 1.91 4 4 {ib_ntail ib_ntail vss ib_ntail tn ib_ntail vss} $nring
    row n 8.31 5 4 $abba $nring
    row n 15.71 5 4 $baab $nring
    row n 23.91 5 4 $abba $nring
    row n 31.31 5 4 $baab $nring
    row n 39.51 5 4 $abba $nring

    # Tie the substrate between the pair rows and strap the dummies
    # The bars keep the middle rows within the latch-up distance of a p-tap (LU.2, LU.3).
    bar p -23.285 23.285 22.31
    bar p -23.285 23.285 37.91
    rect m1 -23.285 0.41 -17.705 46.01
    rect m1 17.705 0.41 23.285 46.01

    # Draw the PMOS rows, inside an n-tap ring in one well
    puts "ticab_input: PMOS array"
    set pring {-23.285 49.16 23.285 85.76}
    ring n {*}$pring
    rect nwell -24.1 48.42 24.1 86.57
    row p 50.66 8 4 {ib_ptail ib_ptail vdd ib_ptail tp ib_ptail vdd} $pring
    row p 61.06 10 4 {tp inn_i pbot_l inn_i tp inp_i pbot_r inp_i tp inp_i pbot_r inp_i tp inn_i pbot_l inn_i tp} $pring
    row p 74.26 10 4 {tp inp_i pbot_r inp_i tp inn_i pbot_l inn_i tp inn_i pbot_l inn_i tp inp_i pbot_r inp_i tp} $pring

    # Tie the well between the pair rows and strap the dummies
    # The bar keeps the middle row within the latch-up distance of an n-tap (LU.3).
    bar n -23.285 23.285 72.66
    rect m1 -23.285 49.16 -17.705 85.76
    rect m1 17.705 49.16 23.285 85.76

    # Join the buses to trunks
    puts "ticab_input: trunks"
    set inp [trunk inp_i -26.5 inn_i]
    set inn [trunk inn_i 26.5 inp_i]
    set pbotr [trunk pbot_r -25.0]
    set pbotl [trunk pbot_l 25.0]
    set ntopr [trunk ntop_r -14.5]
    set ntopl [trunk ntop_l 14.5]
    set tp [trunk tp 0]
    set tn [trunk tn 0]

    # Label ports and internal nets
    pin inp_i m3 {*}$inp 1
    pin inn_i m3 {*}$inn 2
    pin ntop_l m3 {*}$ntopl 3
    pin ntop_r m3 {*}$ntopr 4
    pin pbot_l m3 {*}$pbotl 5
    pin pbot_r m3 {*}$pbotr 6
    pin ib_ntail m2 {*}[bus ib_ntail 0 8] 7
    pin ib_ptail m2 {*}[bus ib_ptail 48 61] 8
    pin vdd m1 -23.695 85.76 23.695 86.17 9
    pin vss m1 -23.695 0 23.695 0.41 10
    pin tp m3 {*}$tp
    pin tn m3 {*}$tn

    # Mark thick oxide over each array
    # Magic takes the hint corners in lambda (0.01 um) at this scale.
    set hints {}
    foreach value {-24.1 -0.3 24.1 46.75 -24.3 48.22 24.3 86.77} {
        lappend hints [expr {round($value * 100)}]
    }
    property MASKHINTS_HVI {*}$hints
}

# Write the cell and its GDS
proc finish {} {
    select top cell
    units microns
    puts "ticab_input: bounding box [box values]"
    save ticab_input
    gds write ticab_input
    puts "ticab_input: wrote build/layout/ticab_input.gds"
}

# Build the leaf from an empty cell
# Magic ends a failed script with status 0, so errors are caught and turned into exit 1.
if {[catch {
    file mkdir build/layout
    cd build/layout
    file delete -force ticab_input.mag ticab_input.gds
    load ticab_input
    build
    finish
} message]} {
    puts stderr "ticab_input: $message"
    exit 1
}
quit -noprompt
