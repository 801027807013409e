namespace eval char::files {}

# Writes TEXT to PATH by way of PATH.tmp, so that a failed write never leaves a partial file.
proc char::files::write {path text} {
    set tmp $path.tmp
    try {
        set chan [open $tmp w]
        fconfigure $chan -translation lf -encoding utf-8
        puts -nonewline $chan $text
        close $chan
        file rename -force $tmp $path
    } on error {msg opts} {
        catch {close $chan}
        file delete -force $tmp
        return -options $opts $msg
    }
}
