# TICAB tap ring, sourced by the drawing procedures of every leaf style and by ticab_input

# Draw a tap ring around the inner box; an n ring with well set also paints its n-well
proc ring {type x1 y1 x2 y2 {well 0}} {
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
    if {$well && $type eq "n"} {
        rect nwell [expr {$x1 - 0.82}] [expr {$y1 - 0.82}] [expr {$x2 + 0.82}] [expr {$y2 + 0.82}]
    }
}
