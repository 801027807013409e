set root [file normalize [file join [file dirname [info script]] .. .. ..]]
set platform [file join $::env(FLOW_HOME) platforms sky130hd lef]
read_lef [file join $platform sky130_fd_sc_hd.tlef]
read_lef [file join $platform sky130_fd_sc_hd_merged.lef]
read_lef [file join $root lef ugard_dbl.lef]
read_lef [file join $root lef ug_latp_1.lef]
read_def $::env(RAILS_DEF)

source [file join $root blocks check_rails.tcl]
ugard_rails::check
