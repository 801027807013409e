namespace eval ugard {}

namespace eval ugard {
    variable corner_keys {name process vdd temp lib}

    # A decimal number: 25, -40, 1.6, 1.6000000000, 1e-3. Not hex, not inf/nan.
    variable number_re {^[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc ugard::is_number {s} {
    variable number_re
    return [regexp -- $number_re $s]
}

# Raise an error with an errorCode of {UGARD CORNERS|LIBERTY ...}.
proc ugard::Fail {kind msg} {
    return -code error -errorcode [list UGARD $kind] $msg
}

# One TOML string on its own: "basic" without escapes, or 'literal'.
# Returns {ok value} or {} if the text is not such a string.
proc ugard::TomlString {text} {
    if {[regexp {^"([^"\\]*)"$} $text -> s] || [regexp {^'([^']*)'$} $text -> s]} {
        return [list ok $s]
    }
    return {}
}

# Strip a trailing "# comment" from a value, leaving # inside strings alone.
proc ugard::TomlStripComment {text} {
    set quote ""
    set n [string length $text]
    for {set i 0} {$i < $n} {incr i} {
        set c [string index $text $i]
        if {$quote ne ""} {
            if {$c eq $quote} {set quote ""}
        } elseif {$c eq "\"" || $c eq "'"} {
            set quote $c
        } elseif {$c eq "#"} {
            return [string trimright [string range $text 0 [expr {$i - 1}]]]
        }
    }
    return $text
}

# Parse the value of KEY. Returns {ok value} or {error message}.
proc ugard::TomlValue {key text} {
    switch -- $key {
        name - process {
            set r [TomlString $text]
            if {$r eq ""} {return [list error "$key is not a string: $text"]}
            set v [lindex $r 1]
            if {$v eq ""} {return [list error "$key is empty"]}
            return [list ok $v]
        }
        vdd - temp {
            if {![is_number $text]} {return [list error "$key is not a number: $text"]}
            return [list ok $text]
        }
        lib {
            # A one-line array of strings: ["a", "b"], trailing comma allowed.
            if {![regexp {^\[(.*)\]$} $text -> inner]} {
                return [list error "lib is not a one-line array of strings: $text"]
            }
            set inner [string trim $inner]
            set libs {}
            while {$inner ne ""} {
                if {![regexp {^("[^"\\]*"|'[^']*')\s*(,\s*)?(.*)$} $inner -> item comma rest]} {
                    return [list error "lib is not an array of strings: $text"]
                }
                if {$comma eq "" && $rest ne ""} {
                    return [list error "lib is not an array of strings: $text"]
                }
                lappend libs [lindex [TomlString $item] 1]
                set inner $rest
            }
            if {[llength $libs] == 0} {return [list error "lib is an empty array"]}
            foreach l $libs {
                if {$l eq ""} {return [list error "lib holds an empty file name"]}
            }
            return [list ok $libs]
        }
    }
    return [list error "unknown key $key"]
}

# Check the corner opened at line LINENO of FILE has all its keys.
proc ugard::TomlEndCorner {file lineno corner} {
    variable corner_keys
    foreach k $corner_keys {
        if {![dict exists $corner $k]} {
            Fail CORNERS "$file:$lineno: \[\[corner\]\] is missing key $k"
        }
    }
}

# Read a corners file. Returns a list of dicts with keys name process vdd temp lib
# (lib is a list of file names), in file order.
proc ugard::read_corners {file} {
    variable corner_keys
    if {[catch {open $file r} chan]} {
        Fail CORNERS "cannot read corners file $file: $chan"
    }
    fconfigure $chan -encoding utf-8
    set corners {}
    set corner {}
    set start 0
    set lineno 0
    set names {}
    try {
        while {[gets $chan raw] >= 0} {
            incr lineno
            set line [string trim $raw]
            if {$line eq "" || [string index $line 0] eq "#"} continue
            if {[regexp {^\[\[\s*corner\s*\]\]\s*(#.*)?$} $line]} {
                if {$start} {
                    TomlEndCorner $file $start $corner
                    lappend corners $corner
                }
                set corner {}
                set start $lineno
                continue
            }
            if {[string index $line 0] eq "\["} {
                Fail CORNERS "$file:$lineno: table other than \[\[corner\]\]: $line"
            }
            if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key text]} {
                Fail CORNERS "$file:$lineno: cannot parse line: $line"
            }
            if {!$start} {
                Fail CORNERS "$file:$lineno: key $key outside a \[\[corner\]\] table"
            }
            if {$key ni $corner_keys} {
                Fail CORNERS "$file:$lineno: unknown key $key (known: [join $corner_keys {, }])"
            }
            if {[dict exists $corner $key]} {
                Fail CORNERS "$file:$lineno: duplicate key $key in \[\[corner\]\] of line $start"
            }
            set text [TomlStripComment [string trim $text]]
            if {$text eq ""} {
                Fail CORNERS "$file:$lineno: key $key has no value"
            }
            lassign [TomlValue $key $text] status value
            if {$status ne "ok"} {
                Fail CORNERS "$file:$lineno: $value"
            }
            if {$key eq "name"} {
                if {[dict exists $names $value]} {
                    Fail CORNERS "$file:$lineno: corner $value already defined at line [dict get $names $value]"
                }
                dict set names $value $lineno
            }
            dict set corner $key $value
        }
        if {![eof $chan]} {
            Fail CORNERS "$file: read stopped after line $lineno"
        }
    } finally {
        close $chan
    }
    if {!$start} {
        Fail CORNERS "$file:$lineno: no \[\[corner\]\] table in the file"
    }
    TomlEndCorner $file $start $corner
    lappend corners $corner
    return $corners
}

# Supply voltage (V) of a Liberty file, from its library header (the part before
# the first cell group): voltage_map (VPWR, x), which must equal nom_voltage.
proc ugard::kit_supply {libfile} {
    if {[catch {open $libfile r} chan]} {
        Fail LIBERTY "cannot read Liberty file $libfile: $chan"
    }
    set depth 0
    set lineno 0
    set incomment 0
    set library 0
    set vpwr {}
    set nom {}
    try {
        while {[gets $chan raw] >= 0} {
            incr lineno
            # Drop /* ... */ comments, which may span lines.
            set line ""
            set rest $raw
            while {$rest ne ""} {
                if {$incomment} {
                    set e [string first "*/" $rest]
                    if {$e < 0} {set rest ""; break}
                    set rest [string range $rest [expr {$e + 2}] end]
                    set incomment 0
                } else {
                    set b [string first "/*" $rest]
                    if {$b < 0} {append line $rest; break}
                    append line [string range $rest 0 [expr {$b - 1}]] " "
                    set rest [string range $rest [expr {$b + 2}] end]
                    set incomment 1
                }
            }
            set line [string trim $line]
            if {$line eq ""} continue
            if {$depth == 1 && [regexp {^cell\s*\(} $line]} break
            if {$depth == 0 && [regexp {^library\s*\(} $line]} {set library 1}
            if {$depth == 1} {
                if {[regexp {^voltage_map\M} $line]} {
                    if {![regexp {^voltage_map\s*\(\s*"?([A-Za-z0-9_]+)"?\s*,\s*([^,()\s]+)\s*\)\s*;?$} \
                            $line -> pin value]} {
                        Fail LIBERTY "$libfile:$lineno: cannot parse voltage_map: $line"
                    }
                    if {$pin eq "VPWR"} {
                        if {![is_number $value]} {
                            Fail LIBERTY "$libfile:$lineno: VPWR voltage_map value is not a number: $value"
                        }
                        if {$vpwr ne ""} {
                            Fail LIBERTY "$libfile:$lineno: second voltage_map for VPWR (first at line [lindex $vpwr 1])"
                        }
                        set vpwr [list $value $lineno]
                    }
                } elseif {[regexp {^nom_voltage\M} $line]} {
                    if {![regexp {^nom_voltage\s*:\s*([^;\s]+)\s*;?$} $line -> value]} {
                        Fail LIBERTY "$libfile:$lineno: cannot parse nom_voltage: $line"
                    }
                    if {![is_number $value]} {
                        Fail LIBERTY "$libfile:$lineno: nom_voltage is not a number: $value"
                    }
                    if {$nom ne ""} {
                        Fail LIBERTY "$libfile:$lineno: second nom_voltage (first at line [lindex $nom 1])"
                    }
                    set nom [list $value $lineno]
                }
            }
            # Track group depth; braces inside quoted strings do not count.
            regsub -all {"[^"]*"} $line {""} bare
            incr depth [regexp -all {\{} $bare]
            incr depth -[regexp -all {\}} $bare]
            if {$depth < 0} {
                Fail LIBERTY "$libfile:$lineno: unbalanced '\}'"
            }
        }
    } finally {
        close $chan
    }
    if {!$library} {
        Fail LIBERTY "$libfile: no library group in the header"
    }
    if {$vpwr eq ""} {
        Fail LIBERTY "$libfile: no voltage_map for VPWR in the library header"
    }
    if {$nom eq ""} {
        Fail LIBERTY "$libfile: no nom_voltage in the library header"
    }
    lassign $vpwr v vline
    lassign $nom n nline
    if {$v != $n} {
        Fail LIBERTY "$libfile: nom_voltage $n (line $nline) disagrees with VPWR voltage_map $v (line $vline)"
    }
    return [expr {double($v)}]
}

# Kit Liberty file name whose supply corner CORNER is checked against.
proc ugard::corner_supply_file {corner} {
    set corner_supply [t corner_supply]
    if {![dict exists $corner_supply $corner]} {
        Fail CORNERS "unknown corner $corner: no kit Liberty file for its supply (known: [join [dict keys $corner_supply] {, }])"
    }
    return [dict get $corner_supply $corner]
}

# Full path of kit Liberty file NAME in the installed sky130_fd_sc_hd library.
proc ugard::kit_lib_path {name} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        Fail LIBERTY "PDK_ROOT is not set: cannot locate kit Liberty file $name"
    }
    if {$name eq "" || [file tail $name] ne $name} {
        Fail LIBERTY "kit Liberty name must be a bare file name: $name"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib $name]
}
