# Case files: one Tcl dict a file, lines starting with # left out

proc read_case {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[string match "#*" [string trim $line]]} continue
        lappend lines $line
    }
    set params [join $lines \n]
    if {[catch {dict size $params}] || ![dict exists $params generator]} {
        error "case $path is not a Tcl dict with a generator"
    }
    return $params
}
