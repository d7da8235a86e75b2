# TICAB sense comparator

source [file join [file dirname [info script]] common rows.tcl]

# Draw the rows and channels from x0; return the guard ring's far corner
proc draw {rows specs x0} {
    global pitch terminals

    # Draw the 5 V rows
    puts "ticab_sense: 5 V rows"
    set guard 0.41
    set outer [row [lindex $rows 0] $x0 3.0]
    set xmax [lindex $outer 2]
    set y [channel [lindex $specs 0] [expr {[lindex $outer 3] + 0.6}]]
    set outer [row [lindex $rows 1] $x0 [expr {$y + 0.6}]]
    set top [expr {[lindex $outer 3] + 0.4}]
    set xmax [expr {max($xmax, [lindex $outer 2])}]

    # Draw the dvdd rows inside a p-tap guard ring
    # The ring sits between the vdd and dvdd wells, so the 1.8 V devices are fenced from the 5 V ones.
    puts "ticab_sense: dvdd rows"
    set gy1 [expr {$top + 0.5 + [llength [lindex $specs 1]] * $pitch + 1.0}]
    set gx [expr {$x0 + 0.5}]
    cut via1 [expr {$gx + 0.6}] [expr {$gy1 + $guard / 2}] 0.26
    lappend terminals [list vss [expr {$gx + 0.6}] [expr {$gy1 + $guard / 2}]]
    set y [channel [lindex $specs 1] [expr {$top + 0.5}]]
    set outer [row [lindex $rows 2] [expr {$x0 + 2.5}] [expr {$gy1 + $guard + 1.2}]]
    set xmax [expr {max($xmax, [lindex $outer 2])}]
    set y [channel [lindex $specs 2] [expr {[lindex $outer 3] + 0.6}]]
    set outer [row [lindex $rows 3] [expr {$x0 + 2.5}] [expr {$y + 0.6}]]
    set xmax [expr {max($xmax, [lindex $outer 2])}]
    set y [channel [lindex $specs 3] [expr {[lindex $outer 3] + 1.0}]]
    set gx2 [expr {$xmax + 1.5}]
    set gy2 [expr {$y + 0.6}]
    ring p [expr {$gx + $guard}] [expr {$gy1 + $guard}] $gx2 $gy2
    return [list $gx2 $gy2]
}

# Draw the leaf
proc build {} {
    global tracks terminals seen

    # List the rows: 5 V NMOS, 5 V PMOS, then the dvdd domain
    set rows [list \
        {n vss 0 {{0.5 4 {decision_b out footer}} {2 0.5 {footer cal footer_pd pd_b vss}}}} \
        {p vdd 0 {{4 0.5 {header cal_b vdd}} {1.5 4 {decision_b out header}}
                  {0.5 0.5 {footer_pd pd_b vdd cal decision_b pd_b vdd pd_b header}}}} \
        {n vss 0 {{1 0.5 {sensed decision_b vss}}
                  {0.5 0.5 {strobe_b strobe vss sensed pass_n strobe_b held_b strobe keep_n cmp vss held_b cmp}}}} \
        {p dvdd 0 {{2 0.5 {sensed decision_b dvdd}}
                   {1 0.5 {strobe_b strobe dvdd sensed pass_p strobe held_b strobe_b keep_p cmp dvdd held_b cmp}}}}]
    set ports {out cmp cal cal_b strobe pd pd_b dvdd vdd vss}
    set wide {dvdd vdd vss}

    # Collect the nets of each channel
    # The guard ring round the dvdd domain is tied in the second channel, below it.
    set specs {}
    foreach spec $rows {
        lappend specs [rownets $spec]
    }
    lset specs 1 [concat [lindex $specs 1] vss]
    plan $ports $specs

    # Draw once in a scratch cell to find where each net's terminals lie, then place the trunks there
    # The trunks run in metal4 over the rows, so short tracks keep the latch's nodes light.
    set x0 1.0
    load ticab_sense_plan
    draw $rows $specs $x0
    set pins [place $ports $wide]
    load ticab_sense
    set tracks {}
    set terminals {}
    lassign [draw $rows $specs $x0] gx2 gy2

    # Join the channels and draw the pins
    trunks $ports
    set index 0
    foreach pin $pins {
        lassign $pin net x1 x2
        incr index
        rect m2 $x1 0 $x2 1.2
        pin $net m2 $x1 0 $x2 1.2 $index
    }

    # Label the internal nets that benches probe
    foreach track $tracks {
        lassign $track net x1 yt x2
        if {$net eq "held_b"} {
            pin held_b m3 $x1 [expr {$yt - 0.2}] $x2 [expr {$yt + 0.2}]
            break
        }
    }

    # Mark thick oxide over the whole leaf
    # Magic takes the hint corners in lambda (0.01 um) at this scale.
    set hints {}
    foreach value [list [expr {$x0 - 1.0}] 2.0 [expr {$gx2 + 1.0}] [expr {$gy2 + 1.0}]] {
        lappend hints [expr {round($value * 100)}]
    }
    property MASKHINTS_HVI {*}$hints
}

# Write the cell and its GDS
proc finish {} {
    select top cell
    units microns
    puts "ticab_sense: bounding box [box values]"
    save ticab_sense
    gds write ticab_sense
    puts "ticab_sense: wrote build/layout/ticab_sense.gds"
}

# Build the leaf from an empty cell
# Magic ends a failed script with status 0, so errors are caught and turned into exit 1.
if {[catch {
    file mkdir build/layout
    cd build/layout
    file delete -force ticab_sense.mag ticab_sense.gds
    load ticab_sense
    build
    finish
} message]} {
    puts stderr "ticab_sense: $message"
    exit 1
}
quit -noprompt
