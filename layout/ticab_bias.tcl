# TICAB bias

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

# Draw a tap ring around the inner box
proc ring {type x1 y1 x2 y2} {
    global ringwidth
    set tap [expr {$type eq "p" ? "mvpsd" : "mvnsd"}]
    set contact [expr {$type eq "p" ? "mvpsc" : "mvnsc"}]
    set r $ringwidth
    set sides [list \
        [list [expr {$x1 - $r}] [expr {$y1 - $r}] [expr {$x2 + $r}] $y1] \
        [list [expr {$x1 - $r}] $y2 [expr {$x2 + $r}] [expr {$y2 + $r}]] \
        [list [expr {$x1 - $r}] $y1 $x1 $y2] \
        [list $x2 $y1 [expr {$x2 + $r}] $y2]]
    foreach side $sides {
        rect $tap {*}$side
        rect li {*}$side
        rect m1 {*}$side
    }
    set inset 0.12
    set corner 0.3
    set cuts [list \
        [list [expr {$x1 + $corner}] [expr {$y1 - $r + $inset}] [expr {$x2 - $corner}] [expr {$y1 - $inset}]] \
        [list [expr {$x1 + $corner}] [expr {$y2 + $inset}] [expr {$x2 - $corner}] [expr {$y2 + $r - $inset}]] \
        [list [expr {$x1 - $r + $inset}] [expr {$y1 + $corner}] [expr {$x1 - $inset}] [expr {$y2 - $corner}]] \
        [list [expr {$x2 + $inset}] [expr {$y1 + $corner}] [expr {$x2 + $r - $inset}] [expr {$y2 - $corner}]]]
    foreach cut $cuts {
        rect $contact {*}$cut
        rect mcon {*}$cut
    }
}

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

# Set the resistor segments (um)
# Each segment's body is drawn 0.16 um short of its extracted length, which makes up for the heads
# that splitting adds, so R1 keeps its 53 um value and R2 lies within 0.3 % of its 1740 um value.
set segment 9.49
set head 2.16
set segpitch 1.48

# Draw one resistor segment at x from y; return its via levels, outer and inner, at each end
proc segment {x y} {
    global segment head
    set top [expr {$y + $head + $segment}]
    rect xpolycontact $x $y [expr {$x + 1.0}] [expr {$y + $head}]
    rect ppolyres $x [expr {$y + $head}] [expr {$x + 1.0}] $top
    rect xpolycontact $x $top [expr {$x + 1.0}] [expr {$top + $head}]
    foreach base [list $y $top] {
        rect mcon [expr {$x + 0.08}] [expr {$base + 0.085}] [expr {$x + 0.92}] [expr {$base + $head - 0.085}]
        rect m1 [expr {$x + 0.05}] [expr {$base + 0.025}] [expr {$x + 0.95}] [expr {$base + $head - 0.025}]
    }
    return [list [expr {$y + 0.45}] [expr {$y + 1.6}] [expr {$top + $head - 0.45}] [expr {$top + 0.56}]]
}

# Join two segments' heads in metal2 at one level
proc bridge {x1 x2 y} {
    cut via1 [expr {$x1 + 0.5}] $y 0.26
    cut via1 [expr {$x2 + 0.5}] $y 0.26
    rect m2 [expr {$x1 + 0.27}] [expr {$y - 0.15}] [expr {$x2 + 0.73}] [expr {$y + 0.15}]
}

# Draw R1 and R2 as one row of interleaved segments with two dummies at each end
# R1's five segments sit among R2's 161 at mirrored places, and the two chains join in metal2 at
# their own levels, R1 on the outer one and R2 on the inner one, so neither crosses the other.
# Returns the terminals that leave downward and upward, and the row's outer box.
proc resistors {x0 y} {
    global margin ringwidth segpitch segment head
    set r $ringwidth
    set inner1 [expr {$y + $r}]
    set ys [expr {$inner1 + $margin}]
    set total 166
    set r1 {16 49 82 116 149}
    set xs [expr {$x0 + $r + $margin}]
    set down {}
    set up {}

    # Draw the dummies, tied to vss at both ends
    foreach k {-2 -1 166 167} {
        set x [expr {$xs + ($k + 2) * $segpitch}]
        lassign [segment $x $ys] bottom1 bottom2 top1 top2
        cut via1 [expr {$x + 0.5}] $bottom1 0.26
        cut via1 [expr {$x + 0.5}] $top1 0.26
        lappend down [list vss [expr {$x + 0.5}] $bottom1]
        lappend up [list vss [expr {$x + 0.5}] $top1]
    }

    # Draw the active segments, then chain each resistor, ends alternating bottom and top
    set chains {r1 {} r2 {}}
    for {set k 0} {$k < $total} {incr k} {
        set x [expr {$xs + ($k + 2) * $segpitch}]
        set levels [segment $x $ys]
        set name [expr {[lsearch -exact $r1 $k] >= 0 ? "r1" : "r2"}]
        dict lappend chains $name [list $x {*}$levels]
    }
    foreach {name outer} {r1 1 r2 0} {
        set chain [dict get $chains $name]
        set count [llength $chain]
        for {set i 0} {$i < $count - 1} {incr i} {
            lassign [lindex $chain $i] xa b1 b2 t1 t2
            lassign [lindex $chain [expr {$i + 1}]] xb
            if {$i % 2 == 0} {
                bridge $xa $xb [expr {$outer ? $b1 : $b2}]
            } else {
                bridge $xa $xb [expr {$outer ? $t1 : $t2}]
            }
        }
        lassign [lindex $chain 0] xa b1 b2 t1 t2
        lassign [lindex $chain end] xb c1 c2 u1 u2
        set top [expr {$name eq "r1" ? "m2_source" : "vgs"}]
        cut via1 [expr {$xa + 0.5}] $t1 0.26
        cut via1 [expr {$xb + 0.5}] $c1 0.26
        lappend up [list $top [expr {$xa + 0.5}] $t1]
        lappend down [list vss [expr {$xb + 0.5}] $c1]
    }

    # Ring the row and tie the ring from its top side
    set right [expr {$xs + ($total + 4) * $segpitch - 0.48 + $margin}]
    set inner2 [expr {$ys + 2 * $head + $segment + $margin}]
    ring p [expr {$x0 + $r}] $inner1 $right $inner2
    set tx [expr {$right - 0.4}]
    set ty [expr {$inner2 + $r / 2}]
    cut via1 $tx $ty 0.26
    lappend up [list vss $tx $ty]
    return [list $down $up [list $x0 $y [expr {$right + $r}] [expr {$inner2 + $r}]]]
}

# Give a channel's height for its nets
proc height {nets} {
    global pitch
    return [expr {[llength $nets] * $pitch + 0.4}]
}

# Draw the resistors and the transistor rows, each with its channel; return the rows' extent
proc draw {rows specs x0} {
    global terminals

    # Draw the resistors between their two channels
    puts "ticab_bias: resistors"
    set ybase 2.6
    set yrow [expr {$ybase + [height [lindex $specs 0]] + 0.6}]
    lassign [resistors $x0 $yrow] down up outer
    set terminals $down
    channel [lindex $specs 0] $ybase
    set terminals $up
    set y [channel [lindex $specs 1] [expr {[lindex $outer 3] + 0.6}]]
    set xmax [lindex $outer 2]

    # Draw the transistor rows, each followed by its channel
    set index 2
    set hint1 {}
    foreach spec $rows {
        puts "ticab_bias: row [expr {$index - 1}]"
        set outer [row $spec $x0 [expr {$y + 0.6}]]
        if {$hint1 eq ""} {
            set hint1 [expr {[lindex $outer 1] - 0.6}]
        }
        set xmax [expr {max($xmax, [lindex $outer 2])}]
        set y [channel [lindex $specs $index] [expr {[lindex $outer 3] + 1.0}]]
        incr index
    }
    return [list $hint1 $xmax $y]
}

# Draw the leaf
proc build {} {
    global tracks terminals seen

    # List the transistor rows from the bottom
    # M1 and the start-up's MS1 sit between the two halves of M2, so M1 and M2 share a centroid.
    # M3 and M4 interleave in one island with M5, the sink mirror's units share one island,
    # and MR5, drawn as four fingers of W=4, is the 16 um wide gate capacitor.
    set m2half {m2_source vbn m2_drain vbn m2_source vbn m2_drain vbn m2_source vbn m2_drain vbn m2_source vbn m2_drain vbn
                m2_source vbn m2_drain vbn m2_source vbn m2_drain vbn m2_source vbn m2_drain vbn m2_source vbn m2_drain vbn m2_source}
    set rows [list \
        [list n vss 1 [list [list 8 4 $m2half] {8 4 {kick vbn vss vbn vbn vbn vss vbn vbn vbn vss}} [list 8 4 $m2half]]] \
        {n vss 1 {{8 4 {vbn vbnc vbnc vbnc vbn vbnc vbnc vbnc vbn}}
                  {8 4 {m2_drain vbnc vbpc vbnc m2_drain vbnc vbpc vbnc m2_drain}}
                  {8 8 {vgs_drain vgs vss}}
                  {4 2 {vref_p vgs_drain vgs}}
                  {1 2 {vbpc kick vss}}
                  {4 16 {vss vgs_drain vss vgs_drain vss vgs_drain vss vgs_drain vss}}}} \
        {n vss 1 {{1.2 8 {vss vbn_sink ib_ptail vbn_sink vss vbn_sink ib_top vbn_sink vss vbn_sink vbn_sink vbn_sink
                          vss vbn_sink ib_pcas vbn_sink vss vbn_sink ib_abp vbn_sink vss vbn_sink ib_abp vbn_sink
                          vss vbn_sink ib_abp vbn_sink vss vbn_sink ib_abp vbn_sink vss}}
                  {1 0.5 {kick pd vss pd vbn}} {1 0.5 {vbnc pd vss pd vbn_sink}} {1 0.5 {vgs_drain pd vss pd ib_ncas}}
                  {1 0.5 {ib_abn pd vss pd ib_fn}} {1 0.5 {ib_dac pd vss pd m2_drain}}}} \
        {p vdd 1 {{4 8 {vbp vbp vdd vbp m4_drain vbp vdd vbp vbp vbp vdd vbp m5_drain vbp vdd vbp vbp vbp vdd vbp m4_drain vbp vdd vbp m4_drain}}
                  {4 8 {vgs_feed vbp vdd vbp ib_ntail vbp vdd vbp ib_ncas vbp vdd vbp ib_fn vbp vdd vbp ib_abn
                        vbp vdd vbp ib_abn vbp vdd vbp ib_abn vbp vdd vbp ib_abn vbp vdd}}}} \
        {p vdd 1 {{4 8 {vbp vbpc vbpc vbpc vbp vbpc vbpc vbpc vbp vbpc vbpc}}
                  {4 8 {m4_drain vbpc vbnc vbpc m4_drain vbpc vbnc vbpc m4_drain vbpc vbnc}}
                  {4 8 {m5_drain vbpc vbn_sink vbpc m5_drain}}
                  {4 8 {vgs_feed vbpc vgs_drain}}
                  {4 8 {vdd vbp ptat1 vbp ptat2 vbp ptat3 vbp ib_dac}}
                  {4 8 {ib_dac vref_p vdd vref_p vref_p vref_p vdd}}}} \
        {p vdd 0 {{0.42 20 {startup_top vbnc pullup1 vbnc pullup2 vbnc pullup3 vbnc pullup4 vbnc pullup5 vbnc pullup6 vbnc pullup7 vbnc kick}}
                  {1 0.5 {startup_top pd vdd pd_b vbp}} {1 0.5 {vbpc pd_b vdd pd_b vref_p}}
                  {1 0.5 {ib_ptail pd_b vdd pd_b ib_top}} {1 0.5 {ib_pcas pd_b vdd pd_b ib_abp}}
                  {1 0.5 {m4_drain pd_b vdd pd_b m5_drain}} {1 0.5 {vgs_feed pd_b vdd pd_b ptat1}}
                  {1 0.5 {ptat2 pd_b vdd pd_b ptat3}}}}]
    set ports {vdd vss ib_ntail ib_ptail ib_top ib_pcas ib_ncas ib_abp ib_abn ib_fn ib_dac pd pd_b}
    set wide {vdd vss}

    # Collect the nets of each channel: below and above the resistors, then one above each row
    set specs [list {vss} {vss m2_source vgs}]
    foreach spec $rows {
        lappend specs [rownets $spec]
    }
    plan $ports $specs

    # Draw once in a scratch cell to find where each net's terminals lie, then place the trunks there
    set x0 1.0
    load ticab_bias_plan
    draw $rows $specs $x0
    set pins [place $ports $wide]
    load ticab_bias
    set tracks {}
    set terminals {}
    lassign [draw $rows $specs $x0] hint1 xmax y

    # Join the channels and draw the pins
    trunks $ports
    set index 0
    foreach pin $pins {
        lassign $pin net x1 x2
        incr index
        rect m2 $x1 0 $x2 1.2
        pin $net m2 $x1 0 $x2 1.2 $index
    }

    # Label every internal net on its first track, so benches can probe it
    set labelled $ports
    foreach track $tracks {
        lassign $track net x1 yt x2
        if {[lsearch -exact $labelled $net] < 0} {
            pin $net m3 $x1 [expr {$yt - 0.2}] $x2 [expr {$yt + 0.2}]
            lappend labelled $net
        }
    }

    # Mark thick oxide over the transistor rows, clear of the poly resistors
    # Magic takes the hint corners in lambda (0.01 um) at this scale.
    set hints {}
    foreach value [list [expr {$x0 - 1.0}] $hint1 [expr {$xmax + 1.0}] [expr {$y + 1.0}]] {
        lappend hints [expr {round($value * 100)}]
    }
    property MASKHINTS_HVI {*}$hints
}

# Write the cell and its GDS
proc finish {} {
    select top cell
    units microns
    puts "ticab_bias: bounding box [box values]"
    save ticab_bias
    gds write ticab_bias
    puts "ticab_bias: wrote build/layout/ticab_bias.gds"
}

# Build the leaf from an empty cell
# Magic ends a failed script with status 0, so errors are caught and turned into exit 1.
if {[catch {
    file mkdir build/layout
    cd build/layout
    file delete -force ticab_bias.mag ticab_bias.gds
    load ticab_bias
    build
    finish
} message]} {
    puts stderr "ticab_bias: $message"
    exit 1
}
quit -noprompt
