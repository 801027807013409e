namespace eval char::liberty {
    variable here [file dirname [file normalize [info script]]]
    variable number_format %.7g

    # timing types: family, whether all tables or any one are needed, the tables, index count
    variable arc_kinds {
        combinational    {delay all {cell_rise cell_fall rise_transition fall_transition} 2}
        rising_edge      {delay all {cell_rise cell_fall rise_transition fall_transition} 2}
        falling_edge     {delay all {cell_rise cell_fall rise_transition fall_transition} 2}
        setup_rising     {constraint all {rise_constraint fall_constraint} 2}
        setup_falling    {constraint all {rise_constraint fall_constraint} 2}
        hold_rising      {constraint all {rise_constraint fall_constraint} 2}
        hold_falling     {constraint all {rise_constraint fall_constraint} 2}
        min_pulse_width  {constraint any {rise_constraint fall_constraint} 1}
    }
    variable senses {positive_unate negative_unate non_unate}

    # template prefix and variables by table family and index count
    variable templates {
        delay,2      {del  input_net_transition total_output_net_capacitance}
        constraint,2 {vio  related_pin_transition constrained_pin_transition}
        constraint,1 {pw   related_pin_transition}
        power,2      {power input_transition_time total_output_net_capacitance}
        power,1      {power input_transition_time}
    }

    variable cell_keys {cell corner area hashes grid pins timing power leakage cell_leakage_power}
    variable corner_keys {name process vdd temp}
    variable threshold_keys {
        input_rise input_threshold_pct_rise
        input_fall input_threshold_pct_fall
        output_rise output_threshold_pct_rise
        output_fall output_threshold_pct_fall
        slew_lower_rise slew_lower_threshold_pct_rise
        slew_lower_fall slew_lower_threshold_pct_fall
        slew_upper_rise slew_upper_threshold_pct_rise
        slew_upper_fall slew_upper_threshold_pct_fall
        slew_derate slew_derate_from_library
    }
    variable unit_keys {
        time time_unit
        voltage voltage_unit
        current current_unit
        leakage leakage_power_unit
        resistance pulling_resistance_unit
    }
    variable latch_keys {data_in enable clear preset}
}

source [file join $char::liberty::here settings.tcl]
source [file join $char::liberty::here files.tcl]
source [file join $char::liberty::here .. tcl ugard corners.tcl]

proc char::liberty::Fail {msg} {
    return -code error -errorcode {CHAR LIBERTY} $msg
}

# ---- CHECKED VALUES ----
proc char::liberty::Number {what value} {
    variable number_format
    if {![ugard::is_number $value]} {
        Fail "$what is not a number: '$value'"
    }
    return [format $number_format $value]
}

proc char::liberty::Get {dict key what} {
    if {[catch {dict exists $dict $key} found]} {
        Fail "$what is not a dict"
    }
    if {!$found} {
        Fail "$what has no $key"
    }
    return [dict get $dict $key]
}

proc char::liberty::Name {what value} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
        Fail "$what is not a plain name: '$value'"
    }
    return $value
}

# A string for a quoted Liberty value.
proc char::liberty::Text {what value} {
    if {[regexp {["\\\n]} $value]} {
        Fail "$what holds a quote, backslash or newline: '$value'"
    }
    return $value
}

proc char::liberty::Index {what values} {
    if {![llength $values]} {
        Fail "$what is empty"
    }
    set out {}
    foreach v $values {
        set n [Number "$what point [expr {[llength $out] + 1}]" $v]
        if {[llength $out] && $n <= [lindex $out end]} {
            Fail "$what is not strictly increasing: [join $values {, }]"
        }
        lappend out $n
    }
    return $out
}

# Checked table KEY of ARC (a dict with index_1, index_2 and KEY) as
# {index_1 index_2 rows}; a table of one index has one row.
proc char::liberty::Table {what arc key indexes positive} {
    set index_1 [Index "$what index_1" [Get $arc index_1 $what]]
    set index_2 {}
    if {$indexes == 2} {
        set index_2 [Index "$what index_2" [Get $arc index_2 $what]]
    }
    set values [Get $arc $key $what]
    set what "$what table $key"
    if {$indexes == 1} {
        set values [list $values]
        set length [llength $index_1]
        set count 1
    } else {
        set length [llength $index_2]
        set count [llength $index_1]
    }
    if {[llength $values] != $count} {
        Fail "$what has [llength $values] rows, and its index gives $count"
    }
    set rows {}
    set r 0
    foreach row $values {
        incr r
        if {[llength $row] != $length} {
            Fail "$what row $r has [llength $row] values, and its index gives $length"
        }
        set out {}
        foreach v $row {
            set n [Number "$what row $r value [expr {[llength $out] + 1}]" $v]
            if {$positive && $n <= 0} {
                Fail "$what row $r holds a slew of $n, which is not positive"
            }
            lappend out $n
        }
        lappend rows $out
    }
    return [list $index_1 $index_2 $rows]
}

# ---- TEXT ----
proc char::liberty::Quoted {values} {
    return "\"[join $values {, }]\""
}

proc char::liberty::TableText {indent kind template table} {
    lassign $table index_1 index_2 rows
    set pad [string repeat " " $indent]
    set text "$pad$kind (\"$template\") \{\n"
    append text "$pad    index_1 ([Quoted $index_1]);\n"
    if {[llength $index_2]} {
        append text "$pad    index_2 ([Quoted $index_2]);\n"
    }
    set lines [lmap row $rows {Quoted $row}]
    append text "$pad    values ([join $lines ", \\\n$pad        "]);\n"
    append text "$pad\}\n"
    return $text
}

# Template name of a table of FAMILY shaped as TABLE, recorded in the caller's dict of templates.
proc char::liberty::Template {family table templatesVar} {
    variable templates
    upvar 1 $templatesVar used
    lassign $table index_1 index_2
    set shape [llength $index_1]
    set indexes 1
    if {[llength $index_2]} {
        append shape x[llength $index_2]
        set indexes 2
    }
    lassign [dict get $templates $family,$indexes] prefix variable_1 variable_2
    set name ${prefix}_$shape
    set kind [expr {$family eq "power" ? "power_lut_template" : "lu_table_template"}]
    dict set used $name [list $kind $variable_1 $variable_2 [llength $index_1] [llength $index_2]]
    return $name
}

proc char::liberty::TemplatesText {used} {
    set text ""
    foreach name [lsort [dict keys $used]] {
        lassign [dict get $used $name] kind variable_1 variable_2 n1 n2
        append text "    $kind (\"$name\") \{\n"
        append text "        variable_1 : \"$variable_1\";\n"
        if {$n2} {
            append text "        variable_2 : \"$variable_2\";\n"
        }
        set points {}
        for {set i 1} {$i <= $n1} {incr i} {lappend points $i}
        append text "        index_1 ([Quoted $points]);\n"
        if {$n2} {
            set points {}
            for {set i 1} {$i <= $n2} {incr i} {lappend points $i}
            append text "        index_2 ([Quoted $points]);\n"
        }
        append text "    \}\n"
    }
    return $text
}

proc char::liberty::ArcText {cell arc templatesVar} {
    variable arc_kinds
    variable senses
    upvar 1 $templatesVar used
    set pin [Get $arc pin "cell $cell timing arc"]
    set related [Get $arc related "cell $cell timing arc of pin $pin"]
    set type [Get $arc type "cell $cell timing arc $pin from $related"]
    set what "cell $cell arc $pin from $related ($type)"
    if {![dict exists $arc_kinds $type]} {
        Fail "$what: unknown timing type $type"
    }
    lassign [dict get $arc_kinds $type] family need keys indexes

    set text "            timing () \{\n"
    append text "                related_pin : \"$related\";\n"
    append text "                timing_type : \"$type\";\n"
    if {$family eq "delay"} {
        set sense [Get $arc sense $what]
        if {$sense ni $senses} {
            Fail "$what: unknown timing_sense $sense"
        }
        append text "                timing_sense : \"$sense\";\n"
    } elseif {[dict exists $arc sense]} {
        Fail "$what: a $type arc has no timing_sense"
    }
    set present [lmap key $keys {expr {[dict exists $arc $key] ? $key : [continue]}}]
    if {$need eq "all" && [llength $present] != [llength $keys]} {
        set missing [lmap key $keys {expr {$key in $present ? [continue] : $key}}]
        Fail "$what: missing table [join $missing {, }]"
    }
    if {![llength $present]} {
        Fail "$what: missing table, one of [join $keys {, }]"
    }
    foreach key $present {
        set table [Table $what $arc $key $indexes [string match *_transition $key]]
        append text [TableText 16 $key [Template $family $table used] $table]
    }
    append text "            \}\n"
    return $text
}

proc char::liberty::PowerText {cell power templatesVar} {
    upvar 1 $templatesVar used
    set pin [Get $power pin "cell $cell internal power"]
    set what "cell $cell power of $pin"
    set text "            internal_power () \{\n"
    set indexes 1
    if {[dict exists $power related]} {
        set related [Get $power related $what]
        set what "cell $cell power $pin from $related"
        append text "                related_pin : \"$related\";\n"
    }
    if {[dict exists $power index_2]} {
        set indexes 2
    }
    foreach key {rise_power fall_power} {
        set table [Table $what $power $key $indexes 0]
        append text [TableText 16 $key [Template power $table used] $table]
    }
    append text "            \}\n"
    return $text
}

# ---- DRIVE ----
# An output's max_capacitance: the least load at which a rise or fall transition of any of
# its delay arcs, at any input transition, reaches LIMIT. Between two load points the table
# is read linearly, as timing analysis reads it. Where no row reaches LIMIT it is the largest
# load point, since the table says nothing past it.
proc char::liberty::MaxCapacitance {cell name arcs limit} {
    variable arc_kinds
    set least ""
    foreach arc $arcs {
        set related [Get $arc related "cell $cell timing arc of pin $name"]
        set type [Get $arc type "cell $cell timing arc $name from $related"]
        if {![dict exists $arc_kinds $type] || [lindex [dict get $arc_kinds $type] 0] ne "delay"} {
            continue
        }
        set what "cell $cell arc $name from $related ($type)"
        foreach key {rise_transition fall_transition} {
            lassign [Table $what $arc $key 2 1] index_1 loads rows
            set r 0
            foreach row $rows {
                incr r
                set load [Reach $loads $row $limit]
                if {$load eq ""} {
                    Fail "$what table $key row $r: [lindex $row 0] ns at the least load is over\
                        max_transition $limit, so the output drives no load"
                }
                if {$least eq "" || $load < $least} {
                    set least $load
                }
            }
        }
    }
    if {$least eq ""} {
        Fail "cell $cell pin $name: no delay arc to take max_capacitance from"
    }
    return [Number "cell $cell pin $name max_capacitance" $least]
}

# The load at which ROW, over the increasing LOADS, first passes LIMIT; empty where its first
# value does.
proc char::liberty::Reach {loads row limit} {
    set j 0
    foreach load $loads value $row {
        if {$value > $limit} {
            if {$j == 0} {
                return ""
            }
            set l0 [lindex $loads $j-1]
            set v0 [lindex $row $j-1]
            return [expr {$l0 + ($limit - $v0) * ($load - $l0) / ($value - $v0)}]
        }
        incr j
    }
    return [lindex $loads end]
}

proc char::liberty::PinText {cell name pin arcs powers templatesVar} {
    upvar 1 $templatesVar used
    set what "cell $cell pin $name"
    set direction [Get $pin direction $what]
    set text "        pin (\"$name\") \{\n"
    append text "            direction : \"$direction\";\n"
    switch -- $direction {
        input {
            foreach key {capacitance rise_capacitance fall_capacitance} {
                append text "            $key : [Number "$what $key" [Get $pin $key $what]];\n"
            }
            append text "            max_transition : [Number "char::settings max_transition" \
                [Get $::char::settings max_transition "char::settings"]];\n"
            if {[dict exists $pin clock]} {
                set clock [dict get $pin clock]
                if {$clock ni {true false}} {
                    Fail "$what: clock is '$clock', not true or false"
                }
                append text "            clock : \"$clock\";\n"
            }
        }
        output {
            if {[dict exists $pin max_capacitance]} {
                Fail "$what: max_capacitance comes from the pin's transition tables, and the dict gives one"
            }
            append text "            function : \"[Text "$what function" [Get $pin function $what]]\";\n"
            append text "            max_capacitance : [MaxCapacitance $cell $name $arcs \
                [Get $::char::settings max_transition "char::settings"]];\n"
        }
        default {
            Fail "$what: direction '$direction' is not input or output"
        }
    }
    append text "            related_power_pin : \"VPWR\";\n"
    append text "            related_ground_pin : \"VGND\";\n"
    foreach power $powers {
        append text [PowerText $cell $power used]
    }
    foreach arc $arcs {
        append text [ArcText $cell $arc used]
    }
    append text "        \}\n"
    return $text
}

proc char::liberty::CellText {results corner templatesVar} {
    variable cell_keys
    variable latch_keys
    upvar 1 $templatesVar used
    set what "results dict"
    if {![catch {dict get $results cell} cell]} {
        append what " of cell $cell"
    }
    foreach key $cell_keys {
        Get $results $key $what
    }
    set cell [Name "cell name" [dict get $results cell]]
    set own [dict get $results corner]
    foreach key {name process} {
        if {[Get $own $key "cell $cell corner"] ne [dict get $corner $key]} {
            Fail "cell $cell: corner $key is [dict get $own $key], and the library's is [dict get $corner $key]"
        }
    }
    foreach key {vdd temp} {
        set value [Number "cell $cell corner $key" [Get $own $key "cell $cell corner"]]
        if {$value != [dict get $corner $key]} {
            Fail "cell $cell: corner $key is $value, and the library's is [dict get $corner $key]"
        }
    }

    set text "    cell (\"$cell\") \{\n"
    append text "        area : [Number "cell $cell area" [dict get $results area]];\n"
    foreach key {netlist inputs} {
        set hash [Get [dict get $results hashes] $key "cell $cell hashes"]
        if {![regexp {^[0-9a-f]{64}$} $hash]} {
            Fail "cell $cell: $key hash is not a sha256 hex digest: '$hash'"
        }
        append text "        ugard_${key}_sha256 : \"$hash\";\n"
    }
    append text "        cell_leakage_power : [Number "cell $cell cell_leakage_power" [dict get $results cell_leakage_power]];\n"
    if {![llength [dict get $results leakage]]} {
        Fail "cell $cell: no leakage state"
    }
    foreach state [dict get $results leakage] {
        set when [Text "cell $cell leakage when" [Get $state when "cell $cell leakage state"]]
        append text "        leakage_power () \{\n"
        append text "            when : \"$when\";\n"
        append text "            value : [Number "cell $cell leakage of $when" [Get $state value "cell $cell leakage $when"]];\n"
        append text "        \}\n"
    }
    if {[dict exists $results latch]} {
        append text "        latch (\"IQ\",\"IQ_N\") \{\n"
        set latch [dict get $results latch]
        foreach key [dict keys $latch] {
            if {$key ni $latch_keys} {
                Fail "cell $cell: unknown latch key $key"
            }
        }
        foreach key {data_in enable} {
            Get $latch $key "cell $cell latch"
        }
        foreach key $latch_keys {
            if {[dict exists $latch $key]} {
                append text "            $key : \"[Text "cell $cell latch $key" [dict get $latch $key]]\";\n"
            }
        }
        append text "        \}\n"
    }
    foreach {name type} {VPWR primary_power VGND primary_ground} {
        append text "        pg_pin (\"$name\") \{\n"
        append text "            pg_type : \"$type\";\n"
        append text "            voltage_name : \"$name\";\n"
        append text "        \}\n"
    }

    set pins [dict get $results pins]
    if {![dict size $pins]} {
        Fail "cell $cell has no pins"
    }
    foreach name [dict keys $pins] {
        Name "cell $cell pin" $name
        set arcs($name) {}
        set powers($name) {}
    }
    foreach arc [dict get $results timing] {
        set pin [Get $arc pin "cell $cell timing arc"]
        set related [Get $arc related "cell $cell timing arc of pin $pin"]
        foreach p [list $pin $related] {
            if {![dict exists $pins $p]} {
                Fail "cell $cell: timing arc $pin from $related names pin $p, which the cell lacks"
            }
        }
        lappend arcs($pin) $arc
    }
    foreach power [dict get $results power] {
        set pin [Get $power pin "cell $cell internal power"]
        set names [list $pin]
        if {[dict exists $power related]} {
            lappend names [dict get $power related]
        }
        foreach p $names {
            if {![dict exists $pins $p]} {
                Fail "cell $cell: internal power of $pin names pin $p, which the cell lacks"
            }
        }
        lappend powers($pin) $power
    }
    dict for {name pin} $pins {
        append text [PinText $cell $name $pin $arcs($name) $powers($name) used]
    }
    append text "    \}\n"
    return $text
}

# ---- LIBRARY ----
# Writes library LIBNAME of the results dicts CELLS, all of corner CORNER, to PATH.
proc char::liberty::write {path libname corner cells} {
    variable corner_keys
    variable threshold_keys
    variable unit_keys
    set settings $::char::settings

    Name "library name" $libname
    foreach key $corner_keys {
        Get $corner $key "corner"
    }
    set corner_name [Name "corner name" [dict get $corner name]]
    set vdd [Number "corner $corner_name vdd" [dict get $corner vdd]]
    set temp [Number "corner $corner_name temp" [dict get $corner temp]]
    set process [Name "corner $corner_name process" [dict get $corner process]]
    if {![llength $cells]} {
        Fail "library $libname: no cells"
    }

    # cells first: their templates go in the header
    set used {}
    set body ""
    set names {}
    set notes {}
    foreach results $cells {
        if {[catch {dict size $results}]} {
            Fail "library $libname: a results dict is not a dict"
        }
        append body [CellText $results $corner used]
        set cell [dict get $results cell]
        if {$cell in $names} {
            Fail "library $libname: cell $cell is given twice"
        }
        lappend names $cell
        set note [Get [dict get $results grid] note "cell $cell grid"]
        if {[string first "*/" $note] >= 0} {
            Fail "cell $cell: grid note holds '*/'"
        }
        if {$note ni $notes} {
            lappend notes $note
        }
    }

    set text "/* Generated by char/liberty.tcl from the characteriser's results; do not edit.\n"
    append text " * Regenerate with `make char`, then `make update-views`.\n"
    foreach note $notes {
        append text " * Grid: $note\n"
    }
    append text " */\n"
    append text "library (\"$libname\") \{\n"
    append text "    define (ugard_netlist_sha256, cell, string);\n"
    append text "    define (ugard_inputs_sha256, cell, string);\n"
    append text "    define (ugard_process, library, string);\n"
    append text "    technology (\"cmos\");\n"
    append text "    delay_model : \"table_lookup\";\n"

    # units
    set units [Get $settings units "char::settings"]
    foreach {key attribute} $unit_keys {
        set unit [Get $units $key "char::settings units"]
        if {![regexp {^1[a-zA-Z]+$} $unit]} {
            Fail "char::settings units $key is not 1 and a unit: '$unit'"
        }
        append text "    $attribute : \"$unit\";\n"
    }
    set unit [Get $units capacitance "char::settings units"]
    if {![regexp {^1([a-zA-Z]+)$} $unit -> name]} {
        Fail "char::settings units capacitance is not 1 and a unit: '$unit'"
    }
    append text "    capacitive_load_unit (1, \"$name\");\n"

    # the slowest input edge of the tables, for the tools' slew repair
    append text "    default_max_transition : [Number "char::settings max_transition" \
        [Get $settings max_transition "char::settings"]];\n"

    # thresholds
    set thresholds [Get $settings thresholds "char::settings"]
    foreach {key attribute} $threshold_keys {
        append text "    $attribute : [Number "char::settings thresholds $key" [Get $thresholds $key "char::settings thresholds"]];\n"
    }

    # conditions
    append text "    nom_process : 1;\n"
    append text "    nom_voltage : $vdd;\n"
    append text "    nom_temperature : $temp;\n"
    append text "    ugard_process : \"$process\";\n"
    append text "    operating_conditions (\"$corner_name\") \{\n"
    append text "        process : 1;\n"
    append text "        voltage : $vdd;\n"
    append text "        temperature : $temp;\n"
    append text "    \}\n"
    append text "    default_operating_conditions : \"$corner_name\";\n"
    append text "    voltage_map (\"VPWR\", $vdd);\n"
    append text "    voltage_map (\"VGND\", 0);\n"
    append text [TemplatesText $used]
    append text $body
    append text "\}\n"

    char::files::write $path $text
}
