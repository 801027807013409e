namespace eval char::session {
    variable count 0

    # lines of ngspice's output that void a trial
    variable errors {
        {(?i)^\s*(error|fatal)\y(?!\s*=)}
        {(?i)error:}
        {simulation\(s\) aborted}
        {interrupted due to error}
        {Timestep too small}
        {(?i)no such (command|vector)}
        {is not a valid .* line, ignored}
        {(?i)^\s*undefined parameter}
        {Unable to open input file}
        {could not find a valid modelname}
        {(?i)too (few|many) parameters for subcircuit}
        {(?i)unknown subckt}
    }
}

# ---- DECK ----
proc char::session::deck_text {args} {
    set options [dict create -title "char" -models "" -process "" -temp "" -header "" \
        -options "" -include {} -body {}]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "char::session::deck_text: unknown option $key"
        }
        dict set options $key $value
    }
    set lines [list "* [dict get $options -title]"]
    if {[dict get $options -header] ne ""} {
        # a header that brings the models, the temperature and the corner's parameters
        lappend lines ".include \"[dict get $options -header]\""
    } else {
        foreach key {-models -process -temp} {
            if {[dict get $options $key] eq ""} {
                error "char::session::deck_text: $key or -header is required"
            }
        }
        lappend lines ".lib \"[dict get $options -models]\" [dict get $options -process]" \
            ".temp [dict get $options -temp]"
    }
    lappend lines ".option [dict get $options -options]"
    foreach path [dict get $options -include] {
        lappend lines ".include \"$path\""
    }
    lappend lines {*}[dict get $options -body] .end
    return [join $lines \n]\n
}

# ---- SESSION ----
# One ngspice in pipe mode, the deck loaded once. Returns a handle for run, tran and close.
proc char::session::open {folder deck} {
    variable count
    file mkdir $folder
    set folder [file normalize $folder]
    set handle ::char::session::s[incr count]
    upvar #0 $handle s
    array set s [list folder $folder marker 0 trials 0 log [file join $folder ngspice.log] \
        err [file join $folder ngspice.err] seen 0]

    set f [::open [file join $folder deck.sp] w]
    puts -nonewline $f $deck
    ::close $f
    # ngspice reads .spiceinit from its working folder first, and then not the one in HOME.
    set f [::open [file join $folder .spiceinit] w]
    puts $f "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\nset wr_singlescale"
    ::close $f

    set here [pwd]
    cd $folder
    ::close [::open $s(err) w]
    set failed [catch {::open "|ngspice -p deck.sp 2>>ngspice.err" r+} chan]
    cd $here
    if {$failed} {
        error "char::session: cannot start ngspice: $chan"
    }
    fconfigure $chan -buffering line -blocking 1 -translation lf
    set s(chan) $chan
    set s(logchan) [::open $s(log) w]
    run $handle {}
    return $handle
}

# Send COMMANDS, then an echo marker; return ngspice's output up to the marker. ngspice
# echoes each command line after its prompt, so the marker counts only on a line of its own.
# Many errors go to stderr, unbuffered, so they are in the file by the time the marker comes.
proc char::session::run {handle commands} {
    variable errors
    upvar #0 $handle s
    set marker "@@char[incr s(marker)]@@"
    foreach command $commands {
        puts $s(chan) $command
        puts $s(logchan) "> $command"
    }
    puts $s(chan) "echo $marker"
    flush $s(chan)

    set out {}
    while {1} {
        if {[gets $s(chan) line] < 0} {
            if {[eof $s(chan)]} {
                error "char::session: ngspice ended before $marker; see $s(log) and [file join $s(folder) ngspice.err]"
            }
            continue
        }
        puts $s(logchan) $line
        if {[string trim $line] eq $marker} {
            break
        }
        lappend out $line
    }
    set f [::open $s(err) r]
    seek $f $s(seen)
    set said [read $f]
    set s(seen) [tell $f]
    ::close $f
    foreach line [split $said \n] {
        if {[string trim $line] ne ""} {
            puts $s(logchan) "stderr: $line"
            lappend out $line
        }
    }
    flush $s(logchan)
    foreach line $out {
        foreach pattern $errors {
            if {[regexp -- $pattern $line]} {
                error "char::session: ngspice said '[string trim $line]'; see $s(log)"
            }
        }
    }
    return $out
}

# One transient: SOURCES is a dict of source name to PWL points {t v t v ...}, CAPS a dict
# of capacitor name to farads, PROBES the vectors to keep. Returns a dict with time and
# one list per probe.
proc char::session::tran {handle sources caps stop probes} {
    upvar #0 $handle s
    set file [file join $s(folder) trial.txt]
    file delete $file
    set commands {}
    dict for {name points} $sources {
        lappend commands "alter @$name\[pwl\] = \[ [join $points] \]"
    }
    dict for {name farads} $caps {
        lappend commands "alter $name = $farads"
    }
    set tmax [expr {$stop / 200.0}]
    lappend commands [format "tran %.6g %.6g 0 %.6g" [expr {$tmax / 10}] $stop $tmax]
    lappend commands "wrdata trial.txt [join $probes]" "destroy all"
    run $handle $commands
    incr s(trials)
    return [read_wrdata $file $probes $stop]
}

# wrdata with wr_singlescale: one time column, then one column per probe.
proc char::session::read_wrdata {file probes stop} {
    if {![file exists $file]} {
        error "char::session: ngspice wrote no $file"
    }
    set f [::open $file r]
    set text [read $f]
    ::close $f
    set n [llength $probes]
    set columns [lrepeat [expr {$n + 1}] {}]
    set lineno 0
    foreach line [split [string trim $text] \n] {
        incr lineno
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $n + 1} {
            error "char::session: $file line $lineno has [llength $words] columns, not [expr {$n + 1}]"
        }
        set k 0
        foreach word $words {
            if {![ugard::is_number $word]} {
                error "char::session: $file line $lineno holds '$word'"
            }
            lset columns $k end+1 $word
            incr k
        }
    }
    set time [lindex $columns 0]
    if {[llength $time] < 2 || [lindex $time end] < $stop * 0.9999} {
        error "char::session: the transient in $file stopped short of $stop s"
    }
    set wave [dict create time $time]
    foreach probe $probes column [lrange $columns 1 end] {
        dict set wave $probe $column
    }
    return $wave
}

proc char::session::trials {handle} {
    upvar #0 $handle s
    return $s(trials)
}

proc char::session::close {handle} {
    upvar #0 $handle s
    if {[info exists s(chan)]} {
        catch {puts $s(chan) quit; flush $s(chan)}
        catch {::close $s(chan)}
    }
    catch {::close $s(logchan)}
    unset s
}
