namespace eval ugard {}

proc ugard::r {layer x0 y0 x1 y1} {
    return [emit $layer [i $x0] [i $y0] [i $x1] [i $y1]]
}

proc ugard::pcon {cx cy {axis v} {li_axis -}} {
    if {$li_axis eq "-"} { set li_axis $axis }
    if {$axis ni {v h}} { error "ugard::pcon: axis='$axis' is not v or h" }
    if {$li_axis ni {v h}} { error "ugard::pcon: li_axis='$li_axis' is not v or h" }
    set h [expr {[ri licon.1] / 2}]
    set x [i $cx]; set y [i $cy]
    set e [ri licon.8]; set ea [ri licon.8a]; set l5 [ri li.5]
    if {$axis eq "v"} { set ex $e; set ey $ea } else { set ex $ea; set ey $e }
    if {$li_axis eq "v"} { set lx 0; set ly $l5 } else { set lx $l5; set ly 0 }
    emit poly [expr {$x - $h - $ex}] [expr {$y - $h - $ey}] [expr {$x + $h + $ex}] [expr {$y + $h + $ey}]
    emit polycont [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    return [emit locali [expr {$x - $h - $lx}] [expr {$y - $h - $ly}] [expr {$x + $h + $lx}] [expr {$y + $h + $ly}]]
}

proc ugard::mcon {cx cy {axis v}} {
    if {$axis ni {v h}} { error "ugard::mcon: axis='$axis' is not v or h" }
    set h [expr {[ri ct.1] / 2}]
    set x [i $cx]; set y [i $cy]
    set e [ri m1.4]; set ea [ri m1.5]
    if {$axis eq "v"} { set ex $e; set ey $ea } else { set ex $ea; set ey $e }
    emit mcon [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    return [emit metal1 [expr {$x - $h - $ex}] [expr {$y - $h - $ey}] [expr {$x + $h + $ex}] [expr {$y + $h + $ey}]]
}
