if {![info exists ::env(RAILS_ODB)] || ![file readable $::env(RAILS_ODB)]} {
    puts "ugard_rails: no database to read (RAILS_ODB)"
    exit 1
}
read_db $::env(RAILS_ODB)
source [file join [file dirname [info script]] check_rails.tcl]
ugard_rails::check
