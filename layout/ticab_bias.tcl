# TICAB bias

source [file join [file dirname [info script]] common rows.tcl]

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
