# TICAB summing stage layout

# Lengths are in nm, on the 5 nm grid
proc um {value} {
    return [format %.3fum [expr {$value / 1000.0}]]
}

proc draw {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1_at {x y} {
    draw via1 [expr {$x - 130}] [expr {$y + 20}] [expr {$x + 130}] [expr {$y + 280}]
}

proc via2_at {x y} {
    draw via2 [expr {$x - 140}] [expr {$y + 10}] [expr {$x + 140}] [expr {$y + 290}]
}

# Join a strip's contact to a polysilicon contact with local interconnect
proc tie {x yt bar} {
    lassign $bar net x1 x2
    if {$x > $x1 && $x < $x2} {
        draw locali [expr {$x - 85}] [expr {$yt - 60}] [expr {$x + 85}] [expr {$yt + 235}]
        return
    }
    draw locali [expr {$x - 85}] [expr {$yt - 60}] [expr {$x + 85}] [expr {$yt + 405}]
    if {$x < $x1} {
        draw locali [expr {$x - 85}] [expr {$yt + 235}] [expr {$x1 + 60}] [expr {$yt + 405}]
    } else {
        draw locali [expr {$x2 - 60}] [expr {$yt + 235}] [expr {$x + 85}] [expr {$yt + 405}]
    }
}

# Draw one diffusion island. The nets alternate strip, gate, strip and so on.
# A gate named "-" is a dummy tied to the outer strip, and a strip named with
# a trailing "^" is tied to the gate beside it that has the same net.
proc island {row kind x yb width length nets} {
    global strips bars
    set yt [expr {$yb + $width}]
    set count [expr {([llength $nets] - 1) / 2}]
    set pitch [expr {290 + $length}]
    set right [expr {$x + 290 + $count * $pitch}]
    if {$kind eq "p"} {
        draw mvpdiff $x $yb $right $yt
    } else {
        draw mvndiff $x $yb $right $yt
    }

    # Contact every strip up to metal1
    set centres {}
    for {set i 0} {$i <= $count} {incr i} {
        set cx [expr {$x + 145 + $i * $pitch}]
        lappend centres $cx
        draw locali [expr {$cx - 85}] [expr {$yb - 20}] [expr {$cx + 85}] [expr {$yt + 20}]
        draw [expr {$kind eq "p" ? "mvpdc" : "mvndc"}] [expr {$cx - 85}] [expr {$yb + 60}] [expr {$cx + 85}] [expr {$yt - 60}]
        draw mcon [expr {$cx - 85}] [expr {$yb + 60}] [expr {$cx + 85}] [expr {$yt - 60}]
        draw metal1 [expr {$cx - 130}] [expr {$yb - 100}] [expr {$cx + 130}] $yt
        lappend strips [list $row [string trimright [lindex $nets [expr {2 * $i}]] ^] $cx $yt]
    }

    # Draw the fingers, and one bar with a contact over each run of gates on one net
    set runs {}
    for {set i 0} {$i < $count} {incr i} {
        set gx [expr {$x + 290 + $i * $pitch}]
        set net [lindex $nets [expr {2 * $i + 1}]]
        draw poly $gx [expr {$yb - 200}] [expr {$gx + $length}] [expr {$yt + 485}]
        if {$net ne "-" && [llength $runs] && [lindex $runs end 0] eq $net} {
            lset runs end 2 [expr {$gx + $length}]
        } else {
            lappend runs [list $net $gx [expr {$gx + $length}] $i]
        }
    }
    foreach run $runs {
        lassign $run net x1 x2 first
        draw poly $x1 [expr {$yt + 155}] $x2 [expr {$yt + 485}]
        draw locali [expr {$x1 + 40}] [expr {$yt + 235}] [expr {$x2 - 40}] [expr {$yt + 405}]
        draw polycont [expr {$x1 + 120}] [expr {$yt + 235}] [expr {$x2 - 120}] [expr {$yt + 405}]
        if {$net eq "-"} {
            set outer [expr {$first == 0 ? 0 : $count}]
            tie [lindex $centres $outer] $yt $run
        } else {
            lappend bars [list $row $net [expr {($x1 + $x2) / 10 * 5}] $yt]
        }
    }

    # Tie diode-connected strips to their own gate
    for {set i 0} {$i <= $count} {incr i} {
        set net [lindex $nets [expr {2 * $i}]]
        if {[string index $net end] ne "^"} continue
        set net [string trimright $net ^]
        set cx [lindex $centres $i]
        foreach run $runs {
            lassign $run gate x1 x2
            if {$gate eq $net && $x1 <= $cx + 145 && $x2 >= $cx - 145} {
                tie $cx $yt $run
                break
            }
        }
    }
    return $right
}

# Draw a horizontal metal2 bus at y and join it to each x with via1
proc bus {y xs vias} {
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    draw metal2 [expr {$low - 200}] $y [expr {$high + 200}] [expr {$y + 300}]
    foreach x $vias {
        via1_at $x $y
    }
}

# Draw one row: islands, source and drain buses over the diffusion, gate buses above
proc row {name kind yb groups sources gates} {
    global strips bars trunk ring taps place
    set top 0
    foreach {x0 islands} $groups {
        set x $x0
        foreach spec $islands {
            lassign $spec width length nets
            set top [expr {max($top, $yb + $width)}]
            set x [expr {[island $name $kind $x $yb $width $length $nets] + 600}]
        }
    }

    # Join each source and drain net of the row on its own bus
    set k 0
    foreach net $sources {
        set y [expr {$yb + 50 + 600 * $k}]
        set vias {}
        foreach strip $strips {
            lassign $strip row strip_net cx yt
            if {$row ne $name || $strip_net ne $net} continue
            if {$y + 310 > $yt} {
                error "row $name: bus $net at $y is above the strip at $cx"
            }
            lappend vias $cx
        }
        set xs $vias
        if {[info exists trunk($net)]} {
            lappend xs $trunk($net)
            lappend taps($net) $y
        }
        if {$net in {vdd vss}} {
            lappend vias {*}$ring
            lappend xs {*}$ring
        }
        bus $y $xs $vias
        incr k
    }

    # Bring each gate bar up to the bus of its net
    set k 0
    foreach net $gates {
        set y [expr {$top + 700 + 600 * $k}]
        set xs {}
        foreach bar $bars {
            lassign $bar row bar_net cx yt
            if {$row ne $name || $bar_net ne $net} continue
            draw mcon [expr {$cx - 85}] [expr {$yt + 235}] [expr {$cx + 85}] [expr {$yt + 405}]
            draw metal1 [expr {$cx - 130}] [expr {$yt + 175}] [expr {$cx + 130}] [expr {$y + 330}]
            lappend xs $cx
        }
        if {![llength $xs]} {
            error "row $name: no gate on $net"
        }
        set vias $xs
        if {[info exists trunk($net)]} {
            lappend xs $trunk($net)
            lappend taps($net) $y
        }
        bus $y $xs $vias
        set place($net) [list metal2 [lindex $vias 0] [expr {$y + 150}]]
        incr k
    }
    return [expr {$top + 700 + 600 * $k}]
}

# Draw a guard ring of taps around the inner box, with metal1 over it
proc guard {kind x1 y1 x2 y2} {
    set tap [expr {$kind eq "n" ? "mvnsd" : "mvpsd"}]
    set contact [expr {$kind eq "n" ? "mvnsc" : "mvpsc"}]
    set sides [list \
        [list [expr {$x1 - 410}] [expr {$y1 - 410}] [expr {$x2 + 410}] $y1] \
        [list [expr {$x1 - 410}] $y2 [expr {$x2 + 410}] [expr {$y2 + 410}]] \
        [list [expr {$x1 - 410}] $y1 $x1 $y2] \
        [list $x2 $y1 [expr {$x2 + 410}] $y2]]
    set cuts [list \
        [list $x1 [expr {$y1 - 290}] $x2 [expr {$y1 - 120}]] \
        [list $x1 [expr {$y2 + 120}] $x2 [expr {$y2 + 290}]] \
        [list [expr {$x1 - 290}] [expr {$y1 + 200}] [expr {$x1 - 120}] [expr {$y2 - 200}]] \
        [list [expr {$x2 + 120}] [expr {$y1 + 200}] [expr {$x2 + 290}] [expr {$y2 - 200}]]]
    foreach side $sides {
        draw $tap {*}$side
        draw locali {*}$side
    }
    foreach cut $cuts {
        draw $contact {*}$cut
        draw mcon {*}$cut
    }
    foreach side $sides {
        draw metal1 {*}$side
    }
}

# Draw a tap strip across a guard ring. Every diffusion must lie within 15 um
# of a tap (LU.2, LU.3), and the middle rows are farther than that from the ring.
proc tap_strip {kind x1 x2 y} {
    draw [expr {$kind eq "n" ? "mvnsd" : "mvpsd"}] $x1 $y $x2 [expr {$y + 410}]
    draw locali $x1 $y $x2 [expr {$y + 410}]
    draw [expr {$kind eq "n" ? "mvnsc" : "mvpsc"}] [expr {$x1 + 200}] [expr {$y + 120}] [expr {$x2 - 200}] [expr {$y + 290}]
    draw mcon [expr {$x1 + 200}] [expr {$y + 120}] [expr {$x2 - 200}] [expr {$y + 290}]
    draw metal1 $x1 $y $x2 [expr {$y + 410}]
    return [expr {$y + 1210}]
}

proc label_at {name layer x y} {
    box values [um [expr {$x - 100}]] [um [expr {$y - 100}]] [um [expr {$x + 100}]] [um [expr {$y + 100}]]
    label $name c $layer
}

if {[catch {
    puts "ticab_summing: drawing in build/layout"
    file mkdir build/layout
    cd build/layout
    file delete -force ticab_summing.mag ticab_summing.gds
    load ticab_summing
    units internal
    snap internal

    # Trunks on metal3, by x
    array set trunk {
        ntop_l -5000 ntop_r 5000 x1 -5000 x2 5000 y1 -5000 y2 5000 pbot_l -5000 pbot_r 5000
        a_l -3000 gate_p 3000 b_l -4000 gate_n 4000
        vabp 2000 vfn 0 ib_abp -1000 ib_abn 1000 vabn 8850
    }
    set strips {}
    set bars {}
    set left -23930
    set right 27775
    set ring [list [expr {$left - 205}] [expr {$right + 205}]]

    # Draw the NMOS rows from the bottom up
    puts "ticab_summing: NMOS rows"
    set y 1200
    set top [row N4 n $y {
        -21595 {{6000 4000 {vss - vss b_l pbot_l b_l vss b_l pbot_r b_l vss b_l pbot_r b_l vss b_l pbot_l b_l vss - vss}}}
    } {vss pbot_l pbot_r} {b_l}]
    set y [expr {$top + 830}]
    set top [row N3 n $y {
        -5350 {
            {5000 1000 {pbot_l - pbot_l ib_ncas b_l}}
            {5000 1000 {gate_n ib_ncas pbot_r}}
            {5000 1000 {pbot_l ib_ncas b_l}}
            {5000 1000 {gate_n ib_ncas pbot_r - pbot_r}}
        }
        8000 {{1000 6000 {ib_ncas^ ib_ncas vss}}}
    } {vss pbot_l b_l gate_n pbot_r} {ib_ncas}]
    set y [tap_strip p $left $right [expr {$top + 600}]]
    set top [row N2 n $y {
        -8350 {
            {4000 2000 {y1 - y1 ib_fn a_l}}
            {4000 2000 {gate_p ib_abn y2}}
            {4000 2000 {gate_p ib_abn y2}}
            {4000 2000 {a_l ib_fn y1 - y1}}
        }
        9350 {
            {3200 2000 {f1 vfn vfn ib_fn ib_fn^}}
            {4000 4000 {f1^ f1 vss}}
        }
    } {f1 vss vfn y1 a_l y2 gate_p} {ib_fn ib_abn vfn}]
    set y [expr {$top + 830}]
    set top [row N1 n $y {
        -8350 {
            {4000 2000 {y1 - y1 vfn b_l}}
            {4000 2000 {gate_n vabn y2}}
            {4000 2000 {gate_n vabn y2}}
            {4000 2000 {b_l vfn y1 - y1}}
        }
        9350 {
            {6400 2000 {vabn vabn t1 vabn vabn ib_abn ib_abn^ ib_abn vabn}}
            {4000 1000 {t1^ t1 vss}}
            {6400 2000 {ib_abp vabp vabp^ vabp ib_abp}}
        }
    } {t1 vss y1 b_l y2 gate_n vabn ib_abp vabp} {vfn vabn ib_abn}]

    # Surround the NMOS rows with a p-tap ring in a p-well
    set nmos_top [expr {$top + 1000}]
    draw pwell [expr {$left - 590}] -590 [expr {$right + 590}] [expr {$nmos_top + 590}]
    guard p $left 0 $right $nmos_top

    # Draw the PMOS rows from the bottom up
    puts "ticab_summing: PMOS rows"
    set pmos_bottom [expr {$nmos_top + 410 + 1500 + 330 + 410}]
    set y [expr {$pmos_bottom + 1200}]
    set top [row P4 p $y {
        -22930 {
            {10000 4000 {x1 - x1 ib_abp b_l ib_abp x1}}
            {10000 4000 {x2 ib_abp gate_n ib_abp x2}}
            {10000 4000 {x2 ib_abp gate_n ib_abp x2}}
            {10000 4000 {x1 ib_abp b_l ib_abp x1 - x1}}
        }
    } {x1 b_l x2 gate_n} {ib_abp}]
    set y [expr {$top + 830}]
    set top [row P3 p $y {
        -22930 {
            {10000 4000 {x1 - x1 vabp a_l vabp x1}}
            {10000 4000 {x2 vabp gate_p vabp x2}}
            {10000 4000 {x2 vabp gate_p vabp x2}}
            {10000 4000 {x1 vabp a_l vabp x1 - x1}}
        }
    } {a_l x1 gate_p x2} {vabp}]
    set y [tap_strip n $left $right [expr {$top + 600}]]
    set top [row PR p $y {
        -19040 {
            {8000 1000 {vdd s1 s1^ s1 vdd}}
            {16000 4000 {vabp vabp s1 vabp vabp vabp s1 vabp vabp}}
        }
    } {vdd s1 vabp} {vabp}]

    # Keep the rows above where they were, so that the top cell's escape points still land on them
    set y [tap_strip n $left $right [expr {$top + 1200}]]
    set top [row P2 p $y {
        -5350 {
            {10000 1000 {ntop_l - ntop_l ib_pcas a_l}}
            {10000 1000 {gate_p ib_pcas ntop_r}}
            {10000 1000 {ntop_l ib_pcas a_l}}
            {10000 1000 {gate_p ib_pcas ntop_r - ntop_r}}
        }
        8000 {{1000 5000 {ib_pcas^ ib_pcas vdd}}}
    } {vdd a_l gate_p ntop_l ntop_r} {ib_pcas}]
    set y [expr {$top + 830}]
    set top [row P1 p $y {
        -21595 {
            {12000 4000 {vdd - vdd ib_top ntop_l ib_top vdd ib_top ntop_r ib_top vdd ib_top ntop_r ib_top vdd ib_top ntop_l ib_top vdd - vdd}}
            {8000 4000 {vdd ib_top ib_top^}}
        }
    } {vdd ntop_l ntop_r} {ib_top}]

    # Surround the PMOS rows with an n-tap ring in one n-well
    set pmos_top [expr {$top + 1000}]
    draw nwell [expr {$left - 740}] [expr {$pmos_bottom - 740}] [expr {$right + 740}] [expr {$pmos_top + 740}]
    guard n $left $pmos_bottom $right $pmos_top

    # Run each trunk over the rows it joins
    puts "ticab_summing: trunks"
    foreach net [lsort [array names trunk]] {
        set ys [lsort -integer $taps($net)]
        if {[llength $ys] < 2} {
            error "trunk $net joins [llength $ys] bus"
        }
        set x $trunk($net)
        draw metal3 [expr {$x - 200}] [expr {[lindex $ys 0] - 100}] [expr {$x + 200}] [expr {[lindex $ys end] + 400}]
        foreach y $ys {
            via2_at $x $y
        }
        set place($net) [list metal3 $x [expr {([lindex $ys 0] + [lindex $ys end]) / 10 * 5 + 150}]]
    }

    # Label the ports in their order, then the inner nets
    puts "ticab_summing: labels"
    set place(vdd) [list metal1 [lindex $ring 0] [expr {($pmos_bottom + $pmos_top) / 10 * 5}]]
    set place(vss) [list metal1 [lindex $ring 0] [expr {$nmos_top / 10 * 5}]]
    set index 0
    foreach net {ntop_l ntop_r pbot_l pbot_r gate_p gate_n ib_top ib_pcas ib_ncas ib_abp ib_abn ib_fn vdd vss} {
        label_at $net {*}$place($net)
        port make [incr index]
    }
    foreach net {a_l b_l vabp vabn vfn} {
        label_at $net {*}$place($net)
    }

    # Check the full rules, then write the cell
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    set size [box size]
    puts "ticab_summing: $errors Magic DRC errors, [expr {[lindex $size 0] / 200.0}] x [expr {[lindex $size 1] / 200.0}] um"
    save ticab_summing
    gds write ticab_summing
    puts "ticab_summing: wrote build/layout/ticab_summing.gds"
} message]} {
    puts stderr "ticab_summing: $message"
    exit 1
}
quit -noprompt
