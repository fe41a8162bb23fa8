proc slurp {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

proc spill {path text} {
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}
