# TICAB output stage

set sd 0.29
set ringwidth 0.41

# Channel tracks in metal2, from the bottom: net and height
# The gate and plate nets are high-impedance nodes of the loop, so they take the top tracks, nearest the devices.
set tracks {vss 3.0 vdd 3.0 out 3.0 comp_off 0.8 pd 0.8 pd_b 0.8 sw_on 0.8 sw_off 0.8 nor_mid 0.8
    plate_p 0.8 plate_n 0.8 gate_p 0.8 gate_n 0.8}
set y 3.0
foreach {net height} $tracks {
    set track($net) [list $y [expr {$y + $height}]]
    set y [expr {$y + $height + 1.0}]
}

source [file join [file dirname [info script]] common mos.tcl]

# Draw a multi-finger device whose sources sit on the rail bar below it
# Drain buses cross the fingers at the given levels and the gate bus runs above.
proc multi {type xl y0 w l nf rail drain gatenet levels barlow} {
    global sd
    set diff [expr {$type eq "p" ? "mvpdiff" : "mvndiff"}]
    set xr [expr {$xl + $nf * ($l + $sd) + $sd}]
    set edge [expr {$y0 + $w}]
    rect $diff $xl $y0 $xr $edge

    # Gates and their bus
    for {set i 0} {$i < $nf} {incr i} {
        gate [expr {$xl + $sd + $i * ($l + $sd)}] $y0 $w $l
    }
    rect m2 $xl [expr {$edge + 0.35}] $xr [expr {$edge + 0.85}]

    # Strips: rail ones down to the bar, drain ones up to the buses
    set buses {}
    foreach level $levels {
        set b1 [expr {$y0 + $level * $w - 0.5}]
        rect m2 $xl $b1 $xr [expr {$b1 + 1.0}]
        lappend buses $b1
    }
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$xl + $sd / 2 + $i * ($l + $sd)}]
        strip $type $x $y0 $w
        if {$i % 2 == 0} {
            rect m1 [expr {$x - 0.145}] $barlow [expr {$x + 0.145}] $y0
        } else {
            foreach b1 $buses {
                rect via1 [expr {$x - 0.13}] [expr {$b1 + 0.1}] [expr {$x + 0.13}] [expr {$b1 + 0.9}]
            }
        }
    }
    rect m1 $xl $barlow $xr [expr {$y0 - 0.35}]

    # Gate and drain down to the channel
    link $gatenet [expr {$xl + 0.2}] [expr {$xl + 1.0}] [expr {$edge + 0.35}] [expr {$edge + 0.85}]
    set width [expr {($xr - $xl - 2.4) / 2}]
    set dx1 [expr {$xl + 1.6}]
    set dx2 [expr {$dx1 + $width}]
    foreach b1 [lrange $buses 0 end-1] {
        rect via2 [expr {$dx1 + 0.1}] [expr {$b1 + 0.1}] [expr {$dx2 - 0.1}] [expr {$b1 + 0.9}]
    }
    link $drain $dx1 $dx2 [lindex $buses end] [expr {[lindex $buses end] + 1.0}]

    # Rail bar down to the channel
    set rx1 [expr {$xr - 0.2 - $width}]
    set rx2 [expr {$xr - 0.2}]
    set top [expr {$y0 - 0.35}]
    rect via1 [expr {$rx1 + 0.1}] [expr {$top - 0.45}] [expr {$rx2 - 0.1}] [expr {$top - 0.15}]
    rect m2 $rx1 $barlow $rx2 $top
    link $rail $rx1 $rx2 $barlow [expr {$top - 0.55}]
    return $xr
}

# Place a Miller capacitor array of four units of side w, centred near x, y
# The bottom plates (metal3) sit on out, the low-impedance node, so their substrate capacitance
# loads the driven output; the top plates (capm to metal4) carry the quiet gate-side plate.
proc miller {name plate w x y} {
    global track
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w nx 2 ny 2
    select cell $name
    lassign [box values] llx lly urx ury
    select clear
    set cx [expr {($llx + $urx) / 2}]
    set cy [expr {$ury - $w - 1.6}]
    set plates [expr {$cy - $w - 1.0}]

    # Bottom plates of the lower units to out
    set stub [expr {$cx - 2.26 - $w / 2}]
    foreach {x1 x2} [list [expr {$cx - 2.16 - $w}] [expr {$stub - 1.5}] [expr {$cx + 1.0}] [expr {$cx + 1.0 + min(8.0, $w)}]] {
        lappend ::span(out) $x1 $x2
        rect m3 $x1 [lindex $track(out) 0] $x2 [expr {$plates + 1.0}]
        rect via2 [expr {$x1 + 0.1}] [expr {[lindex $track(out) 0] + 0.1}] \
            [expr {$x2 - 0.1}] [expr {[lindex $track(out) 1] - 0.1}]
    }

    # Top plates of both columns down to the gate-side plate net
    set low [expr {$plates - 4.0}]
    set other [expr {$cx + 0.8 + $w / 2}]
    foreach x [list $stub $other] {
        rect m4 [expr {$x - 0.5}] $low [expr {$x + 0.5}] [expr {$plates - 0.6}]
        rect m4 [expr {$x - 0.26}] [expr {$plates - 1.0}] [expr {$x + 0.26}] [expr {$plates + 0.4}]
    }
    rect m4 [expr {$stub - 0.5}] $low [expr {$other + 0.5}] [expr {$low + 1.0}]
    rect via3 [expr {$stub - 0.4}] [expr {$low + 0.1}] [expr {$stub + 0.4}] [expr {$low + 0.9}]
    rect m3 [expr {$stub - 0.5}] $low [expr {$stub + 0.5}] [expr {$low + 1.0}]
    link $plate [expr {$stub - 0.5}] [expr {$stub + 0.5}] $low [expr {$low + 1.0}]
    return $cx
}

# Draw the leaf
proc build {} {
    global track
    units microns
    set base 35.5
    set ring0 [expr {$base + 0.41}]

    # PMOS output device
    puts "ticab_output: output devices"
    set x 2.0
    set y0 [expr {$ring0 + 2.5}]
    set xr [multi p [expr {$x + 2.0}] $y0 30 1 8 vdd out gate_p {0.25 0.5 0.75} $ring0]
    ring n $x $ring0 [expr {$xr + 2.0}] [expr {$y0 + 30 + 2.0}] 1
    set left [expr {$x - 1.3}]
    set x [expr {$xr + 2.0 + 1.3 + 4.0}]

    # NMOS output device
    set xr [multi n [expr {$x + 2.0}] $y0 15 1 4 vss out gate_n {0.3 0.7} $ring0]
    ring p $x $ring0 [expr {$xr + 2.0}] [expr {$y0 + 15 + 2.0}]
    set x [expr {$xr + 2.0 + 0.41 + 4.0}]

    # Miller switches and power-down devices, PMOS then NMOS
    puts "ticab_output: switches"
    set y0 [expr {$ring0 + 1.5}]
    set start $x
    set x [expr {$x + 3.5}]
    foreach {name w source gate drain} {
        MSPP 4 gate_p sw_off plate_p
        MHPP 4 plate_p sw_on vdd
        MSNP 2 gate_n sw_off plate_n
        MNORP1 2 vdd comp_off nor_mid
        MNORP2 2 nor_mid pd sw_on
        MINVP 2 vdd sw_on sw_off
        MCGP 1 vdd pd_b gate_p
    } {
        single p $x $y0 $w $source $gate $drain
        set x [expr {$x + 7.5}]
    }
    set x [expr {$x - 7.5 + 1.08 + 3.5}]
    ring n $start $ring0 $x [expr {$y0 + 4 + 2.5}] 1
    tie vdd [expr {$x - 1.0}] $base
    set x [expr {$x + 0.82 + 4.0}]

    set start $x
    set x [expr {$x + 3.5}]
    foreach {name w source gate drain} {
        MSPN 2 plate_p sw_on gate_p
        MSNN 4 plate_n sw_on gate_n
        MHNN 4 vss sw_off plate_n
        MNORN1 1 vss comp_off sw_on
        MNORN2 1 vss pd sw_on
        MINVN 1 vss sw_on sw_off
        MCGN 1 vss pd gate_n
    } {
        single n $x $y0 $w $source $gate $drain
        set x [expr {$x + 7.5}]
    }
    set x [expr {$x - 7.5 + 1.08 + 3.5}]
    ring p $start $ring0 $x [expr {$y0 + 4 + 2.5}]
    tie vss [expr {$x - 1.0}] $base
    set devices [expr {$x + 0.41}]

    # Mark thick oxide over the devices
    set hints {}
    foreach value [list $left [expr {$base - 0.6}] [expr {$devices + 0.6}] [expr {$base + 37.0}]] {
        lappend hints [expr {round($value * 100)}]
    }
    property MASKHINTS_HVI {*}$hints

    # Miller capacitors
    puts "ticab_output: Miller capacitors"
    set side 29.0
    set x [expr {$devices + 6.0 + $side}]
    set cpx [miller CCP plate_p $side $x 68.0]
    set cnx [miller CCN plate_n $side [expr {$cpx + 2 * $side + 8.0}] 68.0]

    # Ports: metal2 pins on the lower edge, each joined to its track by metal3
    puts "ticab_output: pins"
    set index 1
    set places [list gate_p [expr {$cnx + 22.0}] 1.0 gate_n [expr {$cnx + 25.0}] 1.0 \
        out [expr {$cpx + 11.0}] 8.0 comp_off [expr {$cnx + 28.0}] 1.0 pd [expr {$cnx + 31.0}] 1.0 \
        pd_b [expr {$cnx + 34.0}] 1.0 vdd [expr {$cpx + 22.0}] 8.0 vss [expr {$cnx + 11.0}] 8.0]
    foreach {net x1 width} $places {
        set x2 [expr {$x1 + $width}]
        rect m2 $x1 0 $x2 1.5
        link $net $x1 $x2 0 1.5
        pin $net m2 $x1 0 $x2 1.5 $index
        incr index
    }

    # Channel tracks, each as long as its connections need, labelled with their nets
    foreach {net height} $::tracks {
        lassign $::track($net) low high
        set ends [lsort -real $::span($net)]
        set x1 [expr {[lindex $ends 0] - 0.5}]
        set x2 [expr {[lindex $ends end] + 0.5}]
        rect m2 $x1 $low $x2 $high
        pin $net m2 $x1 $low $x2 $high
    }
}

# Write the cell and its GDS
proc finish {} {
    select top cell
    units microns
    puts "ticab_output: bounding box [box values]"
    save ticab_output
    gds write ticab_output
    puts "ticab_output: wrote build/layout/ticab_output.gds"
}

# Build the leaf from an empty cell
# Magic ends a failed script with status 0, so errors are caught and turned into exit 1.
if {[catch {
    file mkdir build/layout
    cd build/layout
    file delete -force ticab_output.mag ticab_output.gds
    load ticab_output
    build
    finish
} message]} {
    puts stderr "ticab_output: $message"
    exit 1
}
quit -noprompt
