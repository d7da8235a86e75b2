# TICAB input switches

source [file join [file dirname [info script]] common strip.tcl]

# Draw a poly resistor as the kit's snake, its lower left corner at (x, y)
# The kit's 1.41 um generator is called with w = 1, which it draws as given. Thirty runs of
# 21.46 um extract as one device of L = 629.92 um. The generator paints around the origin,
# so the cell must be empty there, and the snake is then moved into place.
proc resistor {x y nets} {
    set width 43.92
    set height 24.14
    set parameters [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
    dict set parameters w 1.0
    dict set parameters l 21.46
    dict set parameters nx 30
    dict set parameters snake 1
    dict set parameters guard 0
    sky130::sky130_fd_pr__res_high_po_1p41_draw $parameters
    box values -23um -13um 23um 13um
    select area
    move e [format %.3fum [expr {$x + $width / 2}]]
    move n [format %.3fum [expr {$y + $height / 2}]]
    select clear

    # Contact both ends, which sit at the bottom corners
    foreach net $nets x1 [list $x [expr {$x + $width - 1.0}]] {
        set cx [expr {$x1 + 0.5}]
        rect mcon [expr {$x1 + 0.2}] [expr {$y + 0.3}] [expr {$x1 + 0.8}] [expr {$y + 1.86}]
        rect m1 [expr {$x1 + 0.1}] [expr {$y + 0.2}] [expr {$x1 + 0.9}] [expr {$y + 1.96}]
        via1 [expr {$cx - 0.13}] [expr {$y + 0.3}] [expr {$cx + 0.13}] [expr {$y + 0.56}]
        stub $net $cx [expr {$y + 0.56}]
    }
    return [expr {$x + $width}]
}

# Draw the leaf
proc build {} {
    global ringwidth channel pitch

    # Stack the channel, the rings and the devices from the bottom
    set order {inp inn inp_i inn_i vmid cal cal_b search search_b pd inp_on inp_off inn_on inn_off
        divider_top divider_bottom {inp_mid inn_mid}}
    set chtop [expr {$channel + [llength $order] * $pitch}]
    set ringbottom [expr {$chtop + 0.4 + $ringwidth}]
    set y0 [expr {$ringbottom + 1.1}]

    # Draw the divider's two resistors first, while the origin is empty
    puts "ticab_insw: divider"
    set x [resistor 0 [expr {$ringbottom - $ringwidth}] {divider_top vmid}]
    set x [resistor [expr {$x + 1.0}] [expr {$ringbottom - $ringwidth}] {vmid divider_bottom}]

    # Draw the NMOS switches, clamps, control gates and divider foot
    puts "ticab_insw: NMOS"
    set left [expr {$x + 5.5}]
    set ntop [expr {$y0 + 3.6}]
    set right [group n $left $y0 $ntop vss {
        {1 0.5 {inp inp_on inp_i}}
        {0.42 20 {inp_i pd vss}}
        {1 0.5 {inp_i search vmid}}
        {1 0.5 {vss search inp_on}}
        {1 0.5 {inp_on pd vss}}
        {1 0.5 {vss inp_on inp_off}}
        {3 0.5 {divider_bottom cal vss}}
        {3 0.5 {vss search divider_bottom}}
        {1 0.5 {vss inn_on inn_off}}
        {1 0.5 {inn_on pd vss}}
        {1 0.5 {vss cal inn_on}}
        {1 0.5 {inn_i cal vmid}}
        {0.42 20 {inn_i pd vss}}
        {1 0.5 {inn inn_on inn_i}}
    }]
    ring p $left $ringbottom $right $ntop

    # Draw the PMOS switches, control gates and divider head in one well
    puts "ticab_insw: PMOS"
    set pleft [expr {$right + $ringwidth + 0.8 + $ringwidth}]
    set ptop [expr {$y0 + 8.6}]
    set pright [group p $pleft $y0 $ptop vdd {
        {2 0.5 {inp inp_off inp_i}}
        {2 0.5 {inp_i search_b vmid}}
        {2 0.5 {vdd search inp_mid}}
        {2 0.5 {inp_mid pd inp_on}}
        {2 0.5 {vdd inp_on inp_off}}
        {8 0.5 {divider_top cal_b vdd}}
        {8 0.5 {vdd search_b divider_top}}
        {2 0.5 {inn_off inn_on vdd}}
        {2 0.5 {inn_on pd inn_mid}}
        {2 0.5 {inn_mid cal vdd}}
        {2 0.5 {vmid cal_b inn_i}}
        {2 0.5 {inn_i inn_off inn}}
    }]
    ring n $pleft $ringbottom $pright $ptop
    rect nwell [expr {$pleft - $ringwidth - 0.33}] [expr {$ringbottom - $ringwidth - 0.33}] \
        [expr {$pright + $ringwidth + 0.33}] [expr {$ptop + $ringwidth + 0.33}]

    set pouter [expr {$pright + $ringwidth}]

    # Route, and bring vss and vdd to the rings
    puts "ticab_insw: channel"
    set ports {inp {1 0.6 1} inn {2 0.6 0} inp_i {3 0.6 1} inn_i {4 0.6 0} cal {5 0.6 0} cal_b {6 0.6 1}
        search {7 0.6 0} search_b {8 0.6 1} pd {9 0.6 0}}
    route $ports $order
    set nouter [expr {$left - $ringwidth}]
    rail vss 11 [expr {$nouter - 2.0}] $nouter $ringbottom $nouter
    rail vdd 10 [expr {$pouter + 0.5}] [expr {$pouter + 2.5}] $ringbottom $pouter

    # Label the internal nodes
    foreach net {vmid divider_top divider_bottom} {
        name $net
    }

    # Mark thick oxide over the transistors
    # Magic takes the hint corners in lambda (0.01 um) at this scale.
    set hints {}
    foreach value [list [expr {$nouter - 0.8}] [expr {$ringbottom - $ringwidth - 0.8}] \
        [expr {$pouter + 0.8}] [expr {$ptop + $ringwidth + 0.8}]] {
        lappend hints [expr {round($value * 100)}]
    }
    property MASKHINTS_HVI {*}$hints
}

# Write the cell and its GDS
proc finish {} {
    select top cell
    units microns
    puts "ticab_insw: bounding box [box values]"
    save ticab_insw
    gds write ticab_insw
    puts "ticab_insw: wrote build/layout/ticab_insw.gds"
}

# Build the leaf from an empty cell
# Magic ends a failed script with status 0, so errors are caught and turned into exit 1.
if {[catch {
    file mkdir build/layout
    cd build/layout
    file delete -force ticab_insw.mag ticab_insw.gds
    load ticab_insw
    build
    finish
} message]} {
    puts stderr "ticab_insw: $message"
    exit 1
}
quit -noprompt
