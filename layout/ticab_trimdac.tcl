# TICAB trim DAC

set sd 0.29
set ringwidth 0.41
set unitl 16.0
set pitch [expr {$unitl + $sd}]
set busstep 1.6

# Channel tracks in metal2, from the bottom
# pbot_l and pbot_r load the summing stage's folding nodes, so they take the top tracks, nearest the switches
set nets {vss vdd ib_dac t0 t1 t2 t3 t4 t5 t0_b t1_b t2_b t3_b t4_b t5_b cal cal_b
    d0 d1 d2 s0 s1 s2 s3 s4 s5 s6 dh s0_10 s0_11 s1_15 s2_18 s2_r s4_l s4_29 s5_31 s6_35 s6_36 pbot_l pbot_r}
set y 3.0
foreach net $nets {
    set height [expr {$net in {vss vdd} ? 2.0 : 0.8}]
    set track($net) [list $y [expr {$y + $height}]]
    set y [expr {$y + $height + 0.8}]
}
set channel $y

# Drain net of each unit group, and the buses of a row
array set drains {r ib_dac b0 d0 b1 d1 b2 d2 s0 s0 s1 s1 s2 s2 s3 s3 s4 s4 s5 s5 s6 s6 h dh x vss}
set steered {d0 d1 d2 s0 s1 s2 s3 s4 s5 s6 dh}
set trunks [concat ib_dac $steered]

source [file join [file dirname [info script]] common mos.tcl]

# Draw a p-tap bar across the ring from x1 to x2, lower edge at y
proc tapbar {x1 x2 y} {
    foreach layer {mvpsd li m1} {
        rect $layer $x1 $y $x2 [expr {$y + 0.8}]
    }
    foreach layer {mvpsc mcon} {
        rect $layer [expr {$x1 + 0.3}] [expr {$y + 0.12}] [expr {$x2 - 0.3}] [expr {$y + 0.68}]
    }
}

# Draw one row of half units on a tap bar at base
# Each half unit is two 2 by 16 um fingers on one drain strip between source strips on vss; a dummy
# finger closes each end. Active gates meet on a poly bar below the diffusion, contacted once a half
# unit to the ib_dac gate bus; dummy gates are tied to the tap bar.
proc row {base slots} {
    global sd unitl pitch drains xa inner trunkx top busstep
    set gates [list x]
    set strips [list vss vss]
    foreach slot $slots {
        lappend gates $slot $slot
        lappend strips $drains($slot) vss
    }
    lappend gates x
    lappend strips vss
    set count [llength $gates]
    set xr [expr {$xa + $count * $pitch + $sd}]
    set west [expr {[lindex $trunkx end] - 0.6}]

    # Give each drain net of the row a bus that ends at its last strip
    set buses {}
    foreach net $::trunks {
        set last [lsearch -exact -all $strips $net]
        if {$last ne ""} {
            lappend buses $net
            set east($net) [expr {$xa + $sd / 2 + [lindex $last end] * $pitch + 0.5}]
        }
    }

    tapbar [lindex $inner 0] [lindex $inner 1] $base
    rect mvndiff $xa [expr {$base + 2.6}] $xr [expr {$base + 4.6}]

    # Gates, the poly bar and the gate contacts
    set first ""
    set last ""
    for {set j 0} {$j < $count} {incr j} {
        set x1 [expr {$xa + $sd + $j * $pitch}]
        set xm [expr {$x1 + $unitl / 2}]
        rect poly $x1 [expr {$base + 1.6}] [expr {$x1 + $unitl}] [expr {$base + 4.9}]
        set kind [lindex $gates $j]
        rect pc [expr {$xm - 0.3}] [expr {$base + 1.765}] [expr {$xm + 0.3}] [expr {$base + 1.935}]
        rect mcon [expr {$xm - 0.3}] [expr {$base + 1.765}] [expr {$xm + 0.3}] [expr {$base + 1.935}]
        rect li [expr {$xm - 0.38}] [expr {$base + 1.765}] [expr {$xm + 0.38}] [expr {$base + 1.935}]
        if {$kind eq "x"} {
            rect m1 [expr {$xm - 0.4}] $base [expr {$xm + 0.4}] [expr {$base + 2.2}]
        } else {
            if {$first eq ""} {
                set first $x1
            }
            set last [expr {$x1 + $unitl}]
            rect m1 [expr {$xm - 0.4}] [expr {$base + 1.5}] [expr {$xm + 1.1}] [expr {$base + 2.2}]
            rect via1 [expr {$xm + 0.6}] [expr {$base + 1.66}] [expr {$xm + 1.0}] [expr {$base + 2.04}]
        }
    }
    if {$first ne ""} {
        rect poly $first [expr {$base + 1.6}] $last [expr {$base + 2.1}]
        rect m2 $west [expr {$base + 1.45}] $xr [expr {$base + 2.25}]
        set tx [lindex $trunkx 0]
        rect via2 [expr {$tx - 0.3}] [expr {$base + 1.55}] [expr {$tx + 0.3}] [expr {$base + 2.15}]
        set top(ib_dac) [expr {max($top(ib_dac), $base + 2.25)}]
    }

    # Drain buses, short, narrow and far apart: their capacitance loads pbot_l and pbot_r through the switches
    set index 0
    foreach net $buses {
        set b1 [expr {$base + 5.4 + $index * $busstep}]
        set level($net) $b1
        rect m2 $west $b1 $east($net) [expr {$b1 + 0.4}]
        set tx [lindex $trunkx [lsearch -exact $::trunks $net]]
        rect m2 [expr {$tx - 0.45}] [expr {$b1 - 0.1}] [expr {$tx + 0.45}] [expr {$b1 + 0.5}]
        rect via2 [expr {$tx - 0.3}] [expr {$b1 - 0.04}] [expr {$tx + 0.3}] [expr {$b1 + 0.44}]
        set top($net) [expr {max($top($net), $b1 + 0.5)}]
        incr index
    }

    # Strips: sources down to the tap bar, drains up to their bus
    for {set i 0} {$i < [llength $strips]} {incr i} {
        set x [expr {$xa + $sd / 2 + $i * $pitch}]
        set net [lindex $strips $i]
        strip n $x [expr {$base + 2.6}] 2.0
        if {$net eq "vss"} {
            rect m1 [expr {$x - 0.145}] $base [expr {$x + 0.145}] [expr {$base + 2.6}]
        } else {
            set b1 $level($net)
            rect m1 [expr {$x - 0.145}] [expr {$base + 4.6}] [expr {$x + 0.145}] [expr {$b1 + 0.4}]
            rect via1 [expr {$x - 0.13}] [expr {$b1 + 0.07}] [expr {$x + 0.13}] [expr {$b1 + 0.33}]
        }
    }
    return [expr {$base + 5.4 + [llength $buses] * $busstep}]
}

# Slot labels of the 16 by 16 half-unit array, bottom row first
# Every group's half units come in pairs mirrored through the centre, so each group shares the
# array's centroid. The steered groups fill the middle eight rows, each segment twice a row with the
# order turned from row to row, and the binary bits and the half step take the two centre columns.
# The reference fills the outer rows, whose end slots of the outermost two rows are dummies.
proc layout_slots {} {
    set segments {s0 s1 s2 s3 s4 s5 s6}
    set bits {{b2 b1} {b0 b2} {b2 h} {b1 b2}}
    set rows {}
    for {set r 0} {$r < 16} {incr r} {
        lappend rows [lrepeat 16 r]
    }
    foreach r {0 1} {
        foreach c {0 15} {
            lset rows $r $c x
            lset rows [expr {15 - $r}] [expr {15 - $c}] x
        }
    }
    for {set r 4} {$r < 8} {incr r} {
        set turn [expr {2 * ($r - 4)}]
        set order [concat [lrange $segments $turn end] [lrange $segments 0 [expr {$turn - 1}]]]
        set labels [concat $order [lindex $bits [expr {$r - 4}]] [lreverse $order]]
        for {set c 0} {$c < 16} {incr c} {
            lset rows $r $c [lindex $labels $c]
            lset rows [expr {15 - $r}] [expr {15 - $c}] [lindex $labels $c]
        }
    }
    return $rows
}

# Draw the leaf
proc build {} {
    global sd pitch track channel trunks xa inner trunkx top
    units microns

    # Place the switch row above the channel, and the array above it
    set left 2.0
    set trunkx {}
    for {set i 0} {$i < [llength $trunks]} {incr i} {
        lappend trunkx [expr {$left + 0.4 + 2.0 * ([llength $trunks] - 1 - $i)}]
    }
    set xa [expr {[lindex $trunkx 0] + 6.0}]
    set right [expr {$xa + 34 * $pitch + $sd}]
    set inner [list [expr {$xa - 2.0}] [expr {$right + 2.0}]]
    foreach net $trunks {
        set top($net) 0
    }

    # Steering switches
    puts "ticab_trimdac: switches"
    set base [expr {$channel + 2.6}]
    set ring0 [expr {$base + 0.41}]
    set y0 [expr {$ring0 + 1.5}]
    set start [lindex $inner 0]
    set x [expr {$start + 3.5}]
    foreach {source gate drain} {
        d0 t0 pbot_l  d0 t0_b pbot_r  d1 t1 pbot_l  d1 t1_b pbot_r  d2 t2 pbot_l  d2 t2_b pbot_r
        s0 t3 pbot_l  s0 t4 pbot_l  s0 t5 pbot_l  s0 t3_b s0_10  s0_10 t4_b s0_11  s0_11 t5_b pbot_r
        s1 t4 pbot_l  s1 t5 pbot_l  s1 t4_b s1_15  s1_15 t5_b pbot_r
        s2 t5 pbot_l  s2 t3 s2_18  s2_18 t4 pbot_l  s2 t3_b s2_r  s2 t4_b s2_r  s2_r t5_b pbot_r
        s3 t5 pbot_l  s3 t5_b pbot_r
        s4 t3 s4_l  s4 t4 s4_l  s4_l t5 pbot_l  s4 t5_b pbot_r  s4 t3_b s4_29  s4_29 t4_b pbot_r
        s5 t4 s5_31  s5_31 t5 pbot_l  s5 t4_b pbot_r  s5 t5_b pbot_r
        s6 t3 s6_35  s6_35 t4 s6_36  s6_36 t5 pbot_l  s6 t3_b pbot_r  s6 t4_b pbot_r  s6 t5_b pbot_r
        dh cal pbot_r  dh cal_b vdd
    } {
        single n $x $y0 1 $source $gate $drain
        set x [expr {$x + 7.5}]
    }
    set x [expr {$x - 7.5 + 1.08 + 3.5}]
    set switches $x
    ring p $start $ring0 $x [expr {$y0 + 1 + 2.5}]
    tie vss [expr {$x - 1.0}] $base

    # Unit array inside its own ring
    puts "ticab_trimdac: unit array"
    set base [expr {$y0 + 3.5 + 0.41 + 3.0}]
    set ring1 [expr {$base + 0.41}]
    set y [expr {$ring1 + 1.0}]
    set y [row $y [lrepeat 16 x]]
    foreach slots [layout_slots] {
        set y [row $y $slots]
    }
    set y [row $y [lrepeat 16 x]]
    ring p {*}[lindex $inner 0] $ring1 [lindex $inner 1] [expr {$y + 0.5}]
    tie vss [expr {[lindex $inner 1] - 1.0}] $base
    set roof [expr {$y + 0.91}]

    # Trunks from the row buses down to the channel
    foreach net $trunks tx $trunkx {
        lassign $track($net) t1 t2
        lappend ::span($net) [expr {$tx - 0.4}] [expr {$tx + 0.4}]
        rect m3 [expr {$tx - 0.4}] $t1 [expr {$tx + 0.4}] $top($net)
        rect via2 [expr {$tx - 0.3}] [expr {$t1 + 0.1}] [expr {$tx + 0.3}] [expr {$t2 - 0.1}]
    }

    # Mark thick oxide over the switches and the array
    set hints {}
    foreach value [list [expr {[lindex $inner 0] - 1.0}] [expr {$channel + 2.0}] [expr {[lindex $inner 1] + 1.0}] [expr {$roof + 0.5}]] {
        lappend hints [expr {round($value * 100)}]
    }
    property MASKHINTS_HVI {*}$hints

    # Ports: metal2 pins on the lower edge, each joined to its track by metal3
    puts "ticab_trimdac: pins"
    set x [expr {$switches + 8.0}]
    set index 1
    foreach net {pbot_l pbot_r t0 t1 t2 t3 t4 t5 t0_b t1_b t2_b t3_b t4_b t5_b cal cal_b ib_dac vdd vss} {
        set width [expr {$net in {vdd vss} ? 2.5 : 1.0}]
        rect m2 $x 0 [expr {$x + $width}] 1.5
        link $net $x [expr {$x + $width}] 0 1.5
        pin $net m2 $x 0 [expr {$x + $width}] 1.5 $index
        set x [expr {$x + $width + 4.0}]
        incr index
    }

    # Channel tracks, each as long as its connections need, labelled with their nets
    foreach net $::nets {
        lassign $track($net) t1 t2
        set ends [lsort -real $::span($net)]
        set x1 [expr {[lindex $ends 0] - 0.5}]
        set x2 [expr {[lindex $ends end] + 0.5}]
        rect m2 $x1 $t1 $x2 $t2
        pin $net m2 $x1 $t1 $x2 $t2
    }
}

# Write the cell and its GDS
proc finish {} {
    select top cell
    units microns
    puts "ticab_trimdac: bounding box [box values]"
    save ticab_trimdac
    gds write ticab_trimdac
    puts "ticab_trimdac: wrote build/layout/ticab_trimdac.gds"
}

# Build the leaf from an empty cell
# Magic ends a failed script with status 0, so errors are caught and turned into exit 1.
if {[catch {
    file mkdir build/layout
    cd build/layout
    file delete -force ticab_trimdac.mag ticab_trimdac.gds
    load ticab_trimdac
    build
    finish
} message]} {
    puts stderr "ticab_trimdac: $message"
    exit 1
}
quit -noprompt
