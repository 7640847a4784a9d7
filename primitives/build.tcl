# Builds one primitive case in the current folder: CELL.mag, CELL.gds and CELL.spice.
# Run by Magic with CASE set to the case file and CASES to the folder of all cases.

source [file join [file dirname [file normalize [info script]]] library.tcl]

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc build_case {case cases} {
    set cell [file rootname [file tail $case]]
    set params [read_case $case]
    drc off
    load $cell
    box values 0 0 0 0

    set generator [library::generator $params]
    if {$generator eq "guardring"} {
        if {![dict exists $params inner]} {
            error "guardring: the case names no inner cell"
        }
        set inner [dict get $params inner]
        set inner_params [read_case [file join $cases $inner.tcl]]
        set netlist [guardring::build $cell $params $inner_params $inner]
    } else {
        set p [${generator}::params $params]
        set shapes [${generator}::layout $p]
        draw::paint_shapes $shapes
        draw::label_pins $shapes
        set netlist [${generator}::netlist $cell $p]
    }

    select top cell
    drc on
    drc check
    drc catchup
    set errors [drc list count total]
    puts "magic drc $cell: $errors"
    save $cell
    gds write $cell.gds
    write_file $cell.spice $netlist
}

if {[catch {build_case $env(CASE) $env(CASES)} message]} {
    puts stderr "build failed: $message"
    exit 1
}
quit -noprompt
