namespace eval ugard_rails {}

# The met1 boxes of each PORT of each supply pin of MASTER, as a dict pin -> ports.
proc ugard_rails::ports {master} {
    variable masters
    set name [$master getName]
    if {[info exists masters($name)]} {
        return $masters($name)
    }
    set pins {}
    foreach mterm [$master getMTerms] {
        if {[$mterm getSigType] ni {POWER GROUND}} continue
        set ports {}
        foreach mpin [$mterm getMPins] {
            set boxes {}
            foreach box [$mpin getGeometry] {
                if {[$box isVia]} continue
                set layer [$box getTechLayer]
                if {$layer eq "NULL" || [$layer getName] ne "met1"} continue
                lappend boxes [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
            }
            if {[llength $boxes]} {
                lappend ports $boxes
            }
        }
        dict set pins [$mterm getName] $ports
    }
    set masters($name) $pins
    return $pins
}

# A master box placed with an instance's orientation and origin, as odb's dbTransform does.
proc ugard_rails::place {box orient x y} {
    lassign $box x0 y0 x1 y1
    switch $orient {
        R0    { set b [list $x0 $y0 $x1 $y1] }
        R90   { set b [list [expr {-$y1}] $x0 [expr {-$y0}] $x1] }
        R180  { set b [list [expr {-$x1}] [expr {-$y1}] [expr {-$x0}] [expr {-$y0}]] }
        R270  { set b [list $y0 [expr {-$x1}] $y1 [expr {-$x0}]] }
        MY    { set b [list [expr {-$x1}] $y0 [expr {-$x0}] $y1] }
        MYR90 { set b [list [expr {-$y1}] [expr {-$x1}] [expr {-$y0}] [expr {-$x0}]] }
        MX    { set b [list $x0 [expr {-$y1}] $x1 [expr {-$y0}]] }
        MXR90 { set b [list $y0 $x0 $y1 $x1] }
        default { error "ugard_rails: unknown orientation $orient" }
    }
    lassign $b x0 y0 x1 y1
    return [list [expr {$x0 + $x}] [expr {$y0 + $y}] [expr {$x1 + $x}] [expr {$y1 + $y}]]
}

proc ugard_rails::check {} {
    variable masters
    array unset masters
    set block [ord::get_db_block]
    if {$block eq "NULL"} {
        error "ugard_rails: no block loaded"
    }
    set dbu [$block getDbUnitsPerMicron]

    # ---- RAILS ----
    # Rails are binned by y in 1 um steps, so a pin looks only at the rails of its own bins.
    set rails {}
    set bins [dict create]
    foreach net [$block getNets] {
        if {[$net getSigType] ni {POWER GROUND}} continue
        foreach swire [$net getSWires] {
            foreach sbox [$swire getWires] {
                if {[$sbox isVia]} continue
                set layer [$sbox getTechLayer]
                if {$layer eq "NULL" || [$layer getName] ne "met1"} continue
                set box [list [$sbox xMin] [$sbox yMin] [$sbox xMax] [$sbox yMax]]
                for {set b [expr {[$sbox yMin] / $dbu}]} {$b <= ([$sbox yMax] - 1) / $dbu} {incr b} {
                    dict lappend bins $b [llength $rails]
                }
                lappend rails [list [$net getName] $box]
            }
        }
    }
    if {![llength $rails]} {
        error "ugard_rails: no met1 special wire on a supply net"
    }

    # ---- PINS ----
    set faults {}
    set pins 0
    set instances 0
    set used [dict create]
    foreach inst [$block getInsts] {
        if {![$inst isPlaced]} continue
        set master [$inst getMaster]
        set shapes [ports $master]
        if {![dict size $shapes]} continue
        set orient [$inst getOrient]
        lassign [$inst getOrigin] x y
        set checked 0
        foreach iterm [$inst getITerms] {
            set pin [[$iterm getMTerm] getName]
            if {![dict exists $shapes $pin]} continue
            set who "[$inst getName] ([$master getName]) $pin"
            set net [$iterm getNet]
            if {$net eq "NULL"} {
                lappend faults "$who: not connected to a net"
                continue
            }
            set ports [dict get $shapes $pin]
            if {![llength $ports]} continue
            incr pins
            set checked 1
            set own [$net getName]
            set phrases {}
            foreach port $ports {
                set on 0
                set wrong {}
                set low {}
                set high {}
                foreach box $port {
                    lassign [place $box $orient $x $y] x0 y0 x1 y1
                    if {$low eq "" || $y0 < $low} { set low $y0 }
                    if {$high eq "" || $y1 > $high} { set high $y1 }
                    set candidates [dict create]
                    for {set b [expr {$y0 / $dbu}]} {$b <= ($y1 - 1) / $dbu} {incr b} {
                        if {![dict exists $bins $b]} continue
                        foreach id [dict get $bins $b] { dict set candidates $id 1 }
                    }
                    foreach id [dict keys $candidates] {
                        lassign [lindex $rails $id] rail_net rail
                        lassign $rail rx0 ry0 rx1 ry1
                        if {min($x1, $rx1) <= max($x0, $rx0) || min($y1, $ry1) <= max($y0, $ry0)} continue
                        if {$rail_net eq $own} {
                            set on 1
                            dict set used $id 1
                        } else {
                            lappend wrong $id
                        }
                    }
                }
                foreach id [lsort -integer -unique $wrong] {
                    lassign [lindex $rails $id] rail_net rail
                    set middle [expr {([lindex $rail 1] + [lindex $rail 3]) / 2.0 / $dbu}]
                    lappend phrases [list $middle "on the $rail_net rail"]
                }
                if {!$on && ![llength $wrong]} {
                    lappend phrases [list [expr {($low + $high) / 2.0 / $dbu}] "on no $own rail"]
                }
            }
            if {[llength $phrases]} {
                set text {}
                foreach phrase [lsort -real -index 0 $phrases] {
                    lassign $phrase middle words
                    lappend text [format "%s at y %.3f um" $words $middle]
                }
                lappend faults "$who, net $own: [join $text {, }]"
            }
        }
        incr instances $checked
    }

    # ---- VERDICT ----
    foreach fault $faults {
        puts "ugard_rails: $fault"
    }
    if {[llength $faults]} {
        set count [llength $faults]
        error "ugard_rails: $count bad supply pin[expr {$count == 1 ? {} : {s}}]"
    }
    if {!$pins} {
        error "ugard_rails: no supply pin with met1 shapes on a placed instance"
    }
    puts "ugard_rails: $pins supply pins of $instances instances on [dict size $used] met1 rails"
}
