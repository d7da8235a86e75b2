# TICAB analog top cell

# Row, channel and ring geometry (um)
set gap 4.0
set pitch 1.2
set track 0.5
set stub 0.6
set ringwidth 5.0
set ringspace 2.0

# Two rows of leaves from left to right, with each pin's net in the top cell: the tall leaves above
# the channel, and below it the flat ones, mirrored so that their pins face the channel. The lower
# row is at most 63 um tall, which keeps the block under 500 um, the size above which Magic marks a
# cell as a chip's top (areaid.lowTapDensity). Its second group is aligned to the upper row's right
# end, so the level shifters sit under the trim DAC and next to the ports on the right edge.
# A leaf port that is not listed here stops the build.
set row {
    xoutput ticab_output {gate_p gate_p gate_n gate_n out out comp_off comp_off_h pd pd_h pd_b pd_hb vdd vdd vss vss}
    xsumming ticab_summing {ntop_l ntop_l ntop_r ntop_r pbot_l pbot_l pbot_r pbot_r gate_p gate_p gate_n gate_n
        ib_top ib_top ib_pcas ib_pcas ib_ncas ib_ncas ib_abp ib_abp ib_abn ib_abn ib_fn ib_fn vdd vdd vss vss}
    xinput ticab_input {inp_i inp_i inn_i inn_i ntop_l ntop_l ntop_r ntop_r pbot_l pbot_l pbot_r pbot_r
        ib_ntail ib_ntail ib_ptail ib_ptail vdd vdd vss vss}
    xbias ticab_bias {vdd vdd vss vss ib_ntail ib_ntail ib_ptail ib_ptail ib_top ib_top ib_pcas ib_pcas
        ib_ncas ib_ncas ib_abp ib_abp ib_abn ib_abn ib_fn ib_fn ib_dac ib_dac pd pd_h pd_b pd_hb}
    xtrimdac ticab_trimdac {pbot_l pbot_l pbot_r pbot_r t0 t0 t1 t1 t2 t2 t3 t3 t4 t4 t5 t5
        t0_b t0_b t1_b t1_b t2_b t2_b t3_b t3_b t4_b t4_b t5_b t5_b cal cal_h cal_b cal_hb ib_dac ib_dac vdd vdd vss vss}
}
set under {
    xsense ticab_sense {out out cmp cmp cal cal_h cal_b cal_hb strobe strobe pd pd_h pd_b pd_hb dvdd dvdd vdd vdd vss vss}
    xinsw ticab_insw {inp inp inn inn inp_i inp_i inn_i inn_i cal cal_h cal_b cal_hb search search_h
        search_b search_hb pd pd_h vdd vdd vss vss}
}
set under_right {
    xdvdd_ok ticab_dvdd_ok {dvdd dvdd hold hold vdd vdd vss vss}
    xls_cal ticab_ls {in cal out cal_h out_b cal_hb hold_low hold hold_high vss dvdd dvdd vdd vdd vss vss}
    xls_comp_off ticab_ls {in comp_off out comp_off_h out_b comp_off_hb hold_low hold hold_high vss dvdd dvdd vdd vdd vss vss}
    xls_search ticab_ls {in search out search_h out_b search_hb hold_low hold hold_high vss dvdd dvdd vdd vdd vss vss}
    xls_pd ticab_ls {in pd out pd_h out_b pd_hb hold_low hold hold_high vss dvdd dvdd vdd vdd vss vss}
    xls_trim0 ticab_ls {in trim0 out t0 out_b t0_b hold_low hold hold_high vss dvdd dvdd vdd vdd vss vss}
    xls_trim1 ticab_ls {in trim1 out t1 out_b t1_b hold_low hold hold_high vss dvdd dvdd vdd vdd vss vss}
    xls_trim2 ticab_ls {in trim2 out t2 out_b t2_b hold_low hold hold_high vss dvdd dvdd vdd vdd vss vss}
    xls_trim3 ticab_ls {in trim3 out t3 out_b t3_b hold_low hold hold_high vss dvdd dvdd vdd vdd vss vss}
    xls_trim4 ticab_ls {in trim4 out t4 out_b t4_b hold_low hold hold_high vss dvdd dvdd vdd vdd vss vss}
    xls_trim5 ticab_ls {in trim5 out t5 out_b t5_b hold_low vss hold_high hold dvdd dvdd vdd vdd vss vss}
}

# Ports of the top cell in the schematic's order, with the edge that each leaves by
set ports {
    inp left inn left out left cmp right trim0 right trim1 right trim2 right trim3 right trim4 right trim5 right
    cal right comp_off right search right strobe right pd right vdd ring dvdd right vss ring
}

# Direction and use of the ports in the LEF view; a port not listed is a signal input
set kinds {out {output signal} cmp {output signal} vdd {inout power} dvdd {inout power} vss {inout ground}}

# Channel tracks from the top down; the supplies are wider and lowest
set tracks {
    inp_i inn_i ntop_l ntop_r pbot_l pbot_r gate_p gate_n out
    ib_ntail ib_ptail ib_top ib_pcas ib_ncas ib_abp ib_abn ib_fn ib_dac
    pd_h pd_hb cal_h cal_hb comp_off_h comp_off_hb search_h search_hb
    t0 t0_b t1 t1_b t2 t2_b t3 t3_b t4 t4_b t5 t5_b
    inp inn cmp strobe hold cal comp_off search pd trim0 trim1 trim2 trim3 trim4 trim5
}
array set width {dvdd 1.5 vss 5.0 vdd 5.0}
lappend tracks dvdd vss vdd

# Escape routes of the drawn core, whose ports lie inside the leaf
# Each port is joined at a point of its own shape to a metal4 lane that runs down past the leaf's
# bottom. A lane of "down" drops at the point's x; a lane of "left" jogs left out of the leaf first,
# the highest jog to the outermost lane, so no jog crosses a lane.
set escapes {
    ticab_input {
        inp_i m3 -26.5 8.0 down ntop_r m3 -14.5 12.5 down pbot_r m3 -25.0 69.0 down
        ib_ntail m2 -6.0 6.51 down vdd m1 -20.0 85.965 down vss m1 -10.0 0.205 pin
        ib_ptail m2 6.0 59.26 down ntop_l m3 14.5 9.5 down pbot_l m3 25.0 63.0 down inn_i m3 26.5 8.0 down
    }
    ticab_summing {
        ib_top m2 20.0 108.45 left ib_pcas m2 10.3 94.32 left ntop_r m3 5.0 93.0 left
        ntop_l m3 -5.0 90.9 left vdd m1 -24.13 73.6 left gate_p m3 3.0 53.05 left ib_abp m3 -1.0 39.27 left
        ib_abn m3 1.0 28.05 left gate_n m3 4.0 25.9 left ib_fn m2 12.4 22.29 left vss m1 -24.13 17.3 left
        ib_ncas m2 10.8 15.18 left pbot_r m3 5.0 7.27 left pbot_l m3 -5.0 6.07 left
    }
}

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

# Label a net on metal, and make it a port when given an index
proc pin {name layer x1 y1 x2 y2 {index 0}} {
    global kinds
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    if {$index > 0} {
        port make $index
        set kind [expr {[dict exists $kinds $name] ? [dict get $kinds $name] : {input signal}}]
        port class [lindex $kind 0]
        port use [lindex $kind 1]
    }
}

# Stack vias from one metal up to another over a square of side size at x, y, with pads around them
proc stack {from to x y {size 0.6}} {
    set metals {m1 m2 m3 m4}
    set vias {via1 via2 via3}
    set h [expr {$size / 2}]
    set p [expr {$h + 0.1}]
    for {set i [lsearch $metals $from]} {$i < [lsearch $metals $to]} {incr i} {
        foreach metal [lrange $metals $i [expr {$i + 1}]] {
            rect $metal [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
        }
        rect [lindex $vias $i] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# Read the pins on a leaf's bottom edge from its saved cell, in the leaf's own um
# A pin is the metal2 shape on the bottom edge under a metal2 label, widened over the tiles that
# Magic split it into. The stub below a narrower pin is widened to the stub width, so a via fits.
proc edge_pins {cell bottom} {
    set file [open $cell.mag]
    set text [read $file]
    close $file
    set shapes {}
    set layer ""
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {[lsearch {metal2 via1 via2} $layer] >= 0 && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            if {abs($y1 / 200.0 - $bottom) < 0.001} {
                lappend shapes [list [expr {$x1 / 200.0}] [expr {$x2 / 200.0}]]
            }
        }
    }
    set shapes [lsort -real -index 0 $shapes]
    set pins {}
    foreach {line x1 y1 x2 y2 name} [regexp -all -inline -line \
            {^rlabel metal2 (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $text] {
        if {abs($y1 / 200.0 - $bottom) > 0.001} {
            continue
        }
        set left [expr {$x1 / 200.0}]
        set right [expr {$x2 / 200.0}]
        set grown 1
        while {$grown} {
            set grown 0
            foreach shape $shapes {
                lassign $shape sx1 sx2
                if {$sx1 <= $right + 0.001 && $sx2 >= $left - 0.001 && ($sx1 < $left || $sx2 > $right)} {
                    set left [expr {min($left, $sx1)}]
                    set right [expr {max($right, $sx2)}]
                    set grown 1
                }
            }
        }
        lappend pins [list $name $left $right]
    }
    return $pins
}

# Place a leaf with its bounding box's lower left corner at x, y; return the box
# A mirrored leaf is flipped upside down within its box, so its pins keep their x.
proc place {cell name x y {mirrored 0}} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell
    select cell [lindex [what -list] 2 0]
    identify $name
    if {$mirrored} {
        upsidedown
    }
    set origin [box values]
    lassign $origin x1 y1 x2 y2
    move [format %.3fum [expr {$x - $x1}]] [format %.3fum [expr {$y - $y1}]]
    select clear
    return [list $x $y [expr {$x + $x2 - $x1}] [expr {$y + $y2 - $y1}]]
}

# Bounding box of a saved leaf, in its own um
proc leaf_box {cell} {
    load $cell
    select top cell
    set bounds [box values]
    load ticab_analog
    return $bounds
}

# Draw the block
proc build {} {
    global row under under_right ports tracks width escapes gap pitch track stub ringwidth ringspace

    # Read every leaf from the GDS that its own checks judged, and write it back unchanged
    gds readonly true
    set cells {}
    foreach {name cell nets} [concat $row $under $under_right] {
        lappend cells $cell
    }
    foreach cell [lsort -unique $cells] {
        if {![file exists $cell.gds]} {
            error "no layout of $cell; draw the leaves first"
        }
        gds read $cell.gds
    }
    load ticab_analog

    # Place the leaves along the row, bottoms at y = 0
    # A leaf of the drawn core sits 3 um higher, with its escape lanes beside it.
    puts "ticab_analog: placing the leaves"
    set x 0.0
    set pins {}
    foreach {name cell nets} $row {
        lassign [leaf_box $cell] bx1 by1 bx2 by2
        set lift 0.0
        set left 0.0
        if {[dict exists $escapes $cell]} {
            set lift 3.0
            set lanes 0
            foreach {net layer px py kind} [dict get $escapes $cell] {
                if {$kind eq "left"} {
                    incr lanes
                }
            }
            set left [expr {$lanes * $pitch + 1.5}]
        }
        set dx [expr {$x + $left - $bx1}]
        set dy [expr {$lift - $by1}]
        place $cell $name [expr {$x + $left}] $lift
        set used {}

        # Join the core's ports to pins at y = 0 through their lanes
        if {[dict exists $escapes $cell]} {
            set lane [expr {$x + 1.0}]
            foreach {net layer px py kind} [dict get $escapes $cell] {
                set cx [expr {$px + $dx}]
                set cy [expr {$py + $dy}]
                if {$kind eq "pin"} {
                    stack m1 m2 $cx $cy 0.4
                    rect m2 [expr {$cx - 1.0}] 0 [expr {$cx + 1.0}] [expr {$cy + 0.2}]
                    lappend pins [list [dict get $nets $net] [expr {$cx - 1.0}] [expr {$cx + 1.0}]]
                    lappend used $net
                    continue
                }
                stack $layer m4 $cx $cy
                if {$kind eq "left"} {
                    set lx [expr {$lane + 0.3}]
                    rect m4 [expr {$lx - 0.2}] [expr {$cy - 0.2}] [expr {$cx + 0.3}] [expr {$cy + 0.2}]
                    set lane [expr {$lane + $pitch}]
                } else {
                    set lx $cx
                }
                rect m4 [expr {$lx - 0.2}] 0.4 [expr {$lx + 0.2}] $cy
                stack m2 m4 $lx 0.7
                rect m2 [expr {$lx - 0.3}] 0 [expr {$lx + 0.3}] 1.0
                lappend pins [list [dict get $nets $net] [expr {$lx - 0.3}] [expr {$lx + 0.3}]]
                lappend used $net
            }
        } else {
            foreach pin [edge_pins $cell $by1] {
                lassign $pin port px1 px2
                if {$px2 - $px1 < $stub} {
                    set middle [expr {($px1 + $px2) / 2}]
                    set px1 [expr {$middle - $stub / 2}]
                    set px2 [expr {$middle + $stub / 2}]
                }
                if {![dict exists $nets $port]} {
                    error "$name: pin $port has no net"
                }
                lappend pins [list [dict get $nets $port] [expr {$px1 + $dx}] [expr {$px2 + $dx}]]
                lappend used $port
            }
        }
        foreach port [dict keys $nets] {
            if {[lsearch -exact $used $port] < 0} {
                error "$name: port $port has no pin"
            }
        }
        set x [expr {$x + $left + $bx2 - $bx1 + $gap}]
        set top [expr {$lift + $by2 - $by1}]
        if {![info exists height] || $top > $height} {
            set height $top
        }
    }
    set span [expr {$x - $gap}]

    # Lay the tracks from the top of the channel down
    puts "ticab_analog: channel"
    set y -1.5
    foreach net $tracks {
        set w [expr {[info exists width($net)] ? $width($net) : $track}]
        set level($net) [list [expr {$y - $w}] $y]
        set y [expr {$y - $w - ($pitch - $track)}]
    }
    set floor [expr {$y - 1.0}]

    # Place the second row below the channel, mirrored, its pins 2.5 um below the channel's floor
    set right_width [expr {-$gap}]
    foreach {name cell nets} $under_right {
        lassign [leaf_box $cell] bx1 by1 bx2 by2
        set right_width [expr {$right_width + $bx2 - $bx1 + $gap}]
    }
    set x 0.0
    set ceiling [expr {$floor - 2.5}]
    set bottom $ceiling
    foreach {name cell nets} [concat $under - - - $under_right] {
        if {$name eq "-"} {
            if {$x - $gap > $span - $right_width} {
                error "the lower row is wider than the upper"
            }
            set x [expr {$span - $right_width}]
            continue
        }
        lassign [leaf_box $cell] bx1 by1 bx2 by2
        set y1 [expr {$ceiling - ($by2 - $by1)}]
        place $cell $name $x $y1 1
        set dx [expr {$x - $bx1}]
        set used {}
        foreach pin [edge_pins $cell $by1] {
            lassign $pin port px1 px2
            if {![dict exists $nets $port]} {
                error "$name: pin $port has no net"
            }
            lappend pins [list [dict get $nets $port] [expr {$px1 + $dx}] [expr {$px2 + $dx}] $ceiling]
            lappend used $port
        }
        foreach port [dict keys $nets] {
            if {[lsearch -exact $used $port] < 0} {
                error "$name: port $port has no pin"
            }
        }
        set x [expr {$x + $bx2 - $bx1 + $gap}]
        set bottom [expr {min($bottom, $y1)}]
    }
    set span [expr {max($span, $x - $gap)}]

    # Run each pin's stub to its track, and each track between its ends. A pin of the upper row drops
    # a metal2 stub; a pin of the lower row rises in metal2 to a via stack outside its leaf and then
    # in metal4, which crosses the upper row's stubs without touching them.
    foreach pin $pins {
        lassign $pin net px1 px2 ceiling
        if {![info exists level($net)]} {
            error "net $net has no track"
        }
        lassign $level($net) ty1 ty2
        set inset [expr {$ty2 - $ty1 > 1.0 ? 0.15 : 0.0}]
        if {$ceiling eq ""} {
            rect m2 $px1 $ty1 $px2 0
            rect via2 $px1 [expr {$ty1 + $inset}] $px2 [expr {$ty2 - $inset}]
            lappend ends($net) $px1 $px2
            continue
        }
        set middle [expr {($px1 + $px2) / 2}]
        rect m2 $px1 $ceiling $px2 [expr {$ceiling + 1.4}]
        stack m2 m4 $middle [expr {$ceiling + 0.9}]
        rect m4 [expr {$middle - 0.3}] [expr {$ceiling + 0.9}] [expr {$middle + 0.3}] $ty2
        rect via3 [expr {$middle - 0.3}] [expr {$ty1 + $inset}] [expr {$middle + 0.3}] [expr {$ty2 - $inset}]
        lappend ends($net) [expr {$middle - 0.3}] [expr {$middle + 0.3}]
    }

    # Frame the block with the supply rings
    set vss_ring [list [expr {-$gap - $ringwidth}] [expr {$bottom - $gap - $ringwidth}] \
        [expr {$span + $gap + $ringwidth}] [expr {$height + $gap + $ringwidth}]]
    lassign $vss_ring rx1 ry1 rx2 ry2
    set vdd_ring [list [expr {$rx1 - $ringspace - $ringwidth}] [expr {$ry1 - $ringspace - $ringwidth}] \
        [expr {$rx2 + $ringspace + $ringwidth}] [expr {$ry2 + $ringspace + $ringwidth}]]
    foreach {net ring} [list vss $vss_ring vdd $vdd_ring] {
        lassign $ring x1 y1 x2 y2
        rect m4 $x1 $y1 $x2 [expr {$y1 + $ringwidth}]
        rect m4 $x1 [expr {$y2 - $ringwidth}] $x2 $y2
        rect m4 $x1 $y1 [expr {$x1 + $ringwidth}] $y2
        rect m4 [expr {$x2 - $ringwidth}] $y1 $x2 $y2
        set side($net) [list [expr {$x1 + $ringwidth / 2}] [expr {$x2 - $ringwidth / 2}]]
    }
    lassign $vdd_ring edge_left edge_bottom edge_right edge_top

    # Take the supply tracks to both sides of their ring, and the ports to the block's edge
    foreach net $tracks {
        if {![info exists ends($net)]} {
            error "track $net joins no pin"
        }
        lassign $level($net) ty1 ty2
        set xs [lsort -real $ends($net)]
        set x1 [lindex $xs 0]
        set x2 [lindex $xs end]
        if {[info exists side($net)]} {
            lassign $side($net) sx1 sx2
            rect m3 [expr {$sx1 - $ringwidth / 2}] $ty1 [expr {$sx2 + $ringwidth / 2}] $ty2
            foreach sx [list $sx1 $sx2] {
                rect via3 [expr {$sx - $ringwidth / 2 + 0.3}] [expr {$ty1 + 0.3}] \
                    [expr {$sx + $ringwidth / 2 - 0.3}] [expr {$ty2 - 0.3}]
            }
            continue
        }
        if {[dict exists $ports $net]} {
            if {[dict get $ports $net] eq "left"} {
                set x1 $edge_left
            } else {
                set x2 $edge_right
            }
        }
        rect m3 $x1 $ty1 $x2 $ty2
    }

    # Label the ports at the edge, the supplies on their rings, and the nets between leaves
    puts "ticab_analog: labels"
    set index 0
    foreach {net edge} $ports {
        incr index
        lassign $level($net) ty1 ty2
        switch $edge {
            left {pin $net m3 $edge_left $ty1 [expr {$edge_left + 1.0}] $ty2 $index}
            right {pin $net m3 [expr {$edge_right - 1.0}] $ty1 $edge_right $ty2 $index}
            ring {
                # On the middle of the ring's top side, where no other port's label lies under the box
                set ring [expr {$net eq "vdd" ? $vdd_ring : $vss_ring}]
                lassign $ring rx1 ry1 rx2 ry2
                set middle [expr {($rx1 + $rx2) / 2}]
                pin $net m4 [expr {$middle - $ringwidth / 2}] [expr {$ry2 - $ringwidth}] \
                    [expr {$middle + $ringwidth / 2}] $ry2 $index
            }
        }
    }
    foreach net $tracks {
        if {![dict exists $ports $net]} {
            lassign $level($net) ty1 ty2
            set x1 [lindex [lsort -real $ends($net)] 0]
            pin $net m3 $x1 $ty1 [expr {$x1 + 0.5}] $ty2
        }
    }
    return [list $edge_left $edge_bottom $edge_right $edge_top]
}

# Write the cell, its GDS and its LEF
if {[catch {
    file mkdir build/layout
    cd build/layout
    file delete -force ticab_analog.mag ticab_analog.gds ticab_analog.lef
    load ticab_analog
    units microns
    set outline [build]
    lassign $outline x1 y1 x2 y2
    puts "ticab_analog: [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um"
    save ticab_analog
    gds write ticab_analog
    if {![file exists ticab_analog.gds] || [file size ticab_analog.gds] == 0} {
        error "the GDS was not written"
    }
    select top cell
    lef write -hide
    puts "ticab_analog: wrote build/layout/ticab_analog.gds and ticab_analog.lef"
} message]} {
    puts stderr "ticab_analog: $message"
    exit 1
}
quit -noprompt
