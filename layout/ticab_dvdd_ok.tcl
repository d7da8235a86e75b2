# TICAB dvdd detector

source [file join [file dirname [info script]] common strip.tcl]
# Draw the leaf
proc build {} {
    global ringwidth channel pitch

    # Stack the channel, the rings and the devices from the bottom
    set order {hold dvdd good keep_top vdd keep_bottom sense}
    set chtop [expr {$channel + [llength $order] * $pitch}]
    set ringbottom [expr {$chtop + 0.4 + $ringwidth}]
    set y0 [expr {$ringbottom + 1.1}]
    set spread [expr {$ringwidth + 0.33 + 2.0 + 0.33 + $ringwidth}]

    # Draw the keeper, a long PMOS in each of three wells
    # Each well sits at its source's level, so the wells keep 2 um apart (nwell.8). The wells
    # are kept low because their capacitance slows the keeper once dvdd is lost.
    puts "ticab_dvdd_ok: keeper"
    set keeptop [expr {$y0 + 0.42 + 0.6}]
    set wells {}
    set x 4.41
    foreach {net nets} {
        vdd {vdd keep_top keep_top}
        keep_top {keep_top keep_bottom keep_bottom}
        keep_bottom {keep_bottom dvdd sense}
    } {
        set right [group p $x $y0 $keeptop $net [list [list 0.42 20 $nets]]]
        lappend wells $x $right $keeptop $net
        set x [expr {$right + $spread}]
    }

    # Draw the replica pull-ups and the PMOS of both output stages
    puts "ticab_dvdd_ok: vdd well"
    set pleft [expr {$right + $spread}]
    set ptop [expr {$y0 + 2.6}]
    set pright [group p $pleft $y0 $ptop vdd {
        {0.5 2 {sense good vdd}}
        {0.5 2 {vdd good sense}}
        {1 1 {vdd sense good}}
        {2 0.5 {vdd good hold}}
    }]
    lappend wells $pleft $pright $ptop vdd
    foreach {x1 x2 top net} $wells {
        ring n $x1 $ringbottom $x2 $top
        rect nwell [expr {$x1 - $ringwidth - 0.33}] [expr {$ringbottom - $ringwidth - 0.33}] \
            [expr {$x2 + $ringwidth + 0.33}] [expr {$top + $ringwidth + 0.33}]
        if {$x1 == 4.41} {
            tap $net [expr {$x2 + $ringwidth / 2}] $ringbottom
        } else {
            tap $net [expr {$x1 - $ringwidth / 2}] $ringbottom
        }
    }

    # Draw the replica pull-down and the NMOS of both output stages
    puts "ticab_dvdd_ok: NMOS"
    set left [expr {$pright + $ringwidth + 0.8 + $ringwidth}]
    set ntop [expr {$y0 + 4.6}]
    set right [group n $left $y0 $ntop vss {
        {4 0.5 {sense dvdd vss}}
        {0.42 1 {vss sense good}}
        {1 0.5 {vss good hold}}
    }]
    ring p $left $ringbottom $right $ntop

    # Route, and bring vdd and vss up to the first well and the NMOS ring
    # sense takes the track nearest the devices, which keeps its stubs short and its tracks
    # away from good and dvdd.
    puts "ticab_dvdd_ok: channel"
    set ports {dvdd {1 2.0 1} hold {2 0.6 0}}
    route $ports $order
    set nouter [expr {$right + $ringwidth}]
    rail vss 4 [expr {$nouter + 0.5}] [expr {$nouter + 2.5}] $ringbottom $nouter
    set wellouter [expr {4.41 - $ringwidth}]
    rail vdd 3 [expr {$wellouter - 2.0}] $wellouter $ringbottom $wellouter

    # Label the internal nodes
    foreach net {sense good keep_top keep_bottom} {
        name $net
    }

    # Mark thick oxide over the whole leaf
    # Magic takes the hint corners in lambda (0.01 um) at this scale.
    set hints {}
    foreach value [list [expr {$wellouter - 0.8}] [expr {$ringbottom - $ringwidth - 0.8}] \
        [expr {$nouter + 0.8}] [expr {$ntop + $ringwidth + 0.8}]] {
        lappend hints [expr {round($value * 100)}]
    }
    property MASKHINTS_HVI {*}$hints
}

# Write the cell and its GDS
proc finish {} {
    select top cell
    units microns
    puts "ticab_dvdd_ok: bounding box [box values]"
    save ticab_dvdd_ok
    gds write ticab_dvdd_ok
    puts "ticab_dvdd_ok: wrote build/layout/ticab_dvdd_ok.gds"
}

# Build the leaf from an empty cell
# Magic ends a failed script with status 0, so errors are caught and turned into exit 1.
if {[catch {
    file mkdir build/layout
    cd build/layout
    file delete -force ticab_dvdd_ok.mag ticab_dvdd_ok.gds
    load ticab_dvdd_ok
    build
    finish
} message]} {
    puts stderr "ticab_dvdd_ok: $message"
    exit 1
}
quit -noprompt
