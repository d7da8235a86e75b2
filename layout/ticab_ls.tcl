# TICAB level shifter

source [file join [file dirname [info script]] common strip.tcl]
# Draw the leaf
proc build {} {
    global ringwidth channel pitch

    # Stack the channel, the rings and the devices from the bottom
    set order {in in_b latch latch_b out out_b}
    set chtop [expr {$channel + [llength $order] * $pitch}]
    set guardbottom [expr {$chtop + 0.4 + $ringwidth}]
    set wellbottom [expr {$guardbottom + 0.8 + $ringwidth}]
    set y0 [expr {$wellbottom + 1.1}]
    set ringbottom [expr {$y0 - 1.1}]
    set ringtop [expr {$y0 + 4.6}]
    set welltop [expr {$y0 + 2.6}]
    set guardtop [expr {$welltop + $ringwidth + 0.8}]

    # Draw the input inverter on dvdd inside its own p-tap guard ring
    # The guard ring is tied to vss and keeps the 1.8 V well apart from the 5 V latch.
    puts "ticab_ls: input inverter"
    set guardleft 2.41
    set wellleft [expr {$guardleft + 0.8 + $ringwidth}]
    set wellright [group p $wellleft $y0 $welltop dvdd {
        {2 0.5 {dvdd in in_b}}
    }]
    ring n $wellleft $wellbottom $wellright $welltop
    rect nwell [expr {$wellleft - $ringwidth - 0.33}] [expr {$wellbottom - $ringwidth - 0.33}] \
        [expr {$wellright + $ringwidth + 0.33}] [expr {$welltop + $ringwidth + 0.33}]
    tap dvdd [expr {$wellright + $ringwidth / 2}] $wellbottom
    set nleft [expr {$wellright + $ringwidth + 0.33 + 0.1}]
    set guardright [group n $nleft $y0 $guardtop vss {
        {1 0.5 {in_b in vss}}
    }]
    ring p $guardleft $guardbottom $guardright $guardtop

    # Draw the latch pull-downs, the hold devices and the output NMOS
    puts "ticab_ls: latch"
    set left [expr {$guardright + $ringwidth}]
    set right [group n $left $y0 $ringtop vss {
        {4 0.5 {vss in latch_b}}
        {4 0.5 {latch in_b vss}}
        {1 0.5 {vss hold_high latch_b}}
        {1 0.5 {vss latch_b out}}
        {1 0.5 {latch hold_low vss}}
        {1 0.5 {vss latch out_b}}
    }]
    ring p $left $ringbottom $right $ringtop

    # Draw the latch pull-ups and the output PMOS in one well
    set pleft [expr {$right + $ringwidth + 0.8 + $ringwidth}]
    set pright [group p $pleft $y0 $ringtop vdd {
        {2 0.5 {vdd latch_b out}}
        {0.5 2 {vdd latch latch_b}}
        {0.5 2 {latch latch_b vdd}}
        {2 0.5 {out_b latch vdd}}
    }]
    ring n $pleft $ringbottom $pright $ringtop
    rect nwell [expr {$pleft - $ringwidth - 0.33}] [expr {$ringbottom - $ringwidth - 0.33}] \
        [expr {$pright + $ringwidth + 0.33}] [expr {$ringtop + $ringwidth + 0.33}]

    # Route, and bring vss and vdd to the rings at either end
    puts "ticab_ls: channel"
    set ports {in {1 0.6 2} out {2 0.6 1} out_b {3 0.6 1} hold_low {4 0.6 0} hold_high {5 0.6 0} dvdd {6 2.0 0}}
    route $ports $order
    set guardouter [expr {$guardleft - $ringwidth}]
    rail vss 8 [expr {$guardouter - 2.0}] $guardouter $guardbottom $guardouter
    set pouter [expr {$pright + $ringwidth}]
    rail vdd 7 $pouter [expr {$pouter + 2.0}] $ringbottom $pouter

    # Label the latch for the benches' initial conditions
    foreach net {latch latch_b} {
        name $net
    }

    # Mark thick oxide over the whole leaf
    # Magic takes the hint corners in lambda (0.01 um) at this scale.
    set hints {}
    foreach value [list [expr {$guardouter - 0.8}] [expr {$guardbottom - $ringwidth - 0.8}] \
        [expr {$pouter + 0.8}] [expr {$ringtop + $ringwidth + 0.8}]] {
        lappend hints [expr {round($value * 100)}]
    }
    property MASKHINTS_HVI {*}$hints
}

# Write the cell and its GDS
proc finish {} {
    select top cell
    units microns
    puts "ticab_ls: bounding box [box values]"
    save ticab_ls
    gds write ticab_ls
    puts "ticab_ls: wrote build/layout/ticab_ls.gds"
}

# Build the leaf from an empty cell
# Magic ends a failed script with status 0, so errors are caught and turned into exit 1.
if {[catch {
    file mkdir build/layout
    cd build/layout
    file delete -force ticab_ls.mag ticab_ls.gds
    load ticab_ls
    build
    finish
} message]} {
    puts stderr "ticab_ls: $message"
    exit 1
}
quit -noprompt
