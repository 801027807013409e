namespace eval char::cells {
    # kind latch: enable is transparent at level active; Q follows data.
    variable table {
        ug_latp_1 {kind latch inputs {D GATE} outputs {Q} data D enable GATE active 1 output Q}
    }
}

proc char::cells::get {name} {
    variable table
    if {![dict exists $table $name]} {
        error "char::cells: no description of cell $name (known: [join [dict keys $table] {, }])"
    }
    return [dict get $table $name]
}
