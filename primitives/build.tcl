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

    set generator [dict get $params generator]
    if {$generator ni $library::generators} {
        error "unknown generator $generator"
    }
    if {$generator ne "guardring"} {
        set p [${generator}::params $params]
        set shapes [${generator}::layout $p]
        draw::paint_shapes $shapes
        draw::label_pins $shapes
        set netlist [${generator}::netlist $cell $p]
    } else {
        set p [guardring::params $params]
        set inner [dict get $p inner]
        set inner_params [read_case [file join $cases $inner.tcl]]
        set inner_generator [dict get $inner_params generator]
        if {$inner_generator eq "guardring" || $inner_generator ni $library::generators} {
            error "guardring: cannot enclose a $inner_generator case"
        }
        set inner_p [${inner_generator}::params $inner_params]
        set kinds {nmos ptap pmos nwell}
        if {[dict get $kinds [dict get $inner_p type]] ne [dict get $p kind]} {
            error "guardring: a [dict get $p kind] ring does not belong around [dict get $inner_p type]"
        }
        set inner_shapes [${inner_generator}::layout $inner_p]

        # The inner cell sits at its own origin, and its pins are repeated on the
        # same metal in the top cell, where sign-off looks for every port.
        addpath [file join [file dirname [pwd]] $inner]
        box 0 0 0 0
        getcell $inner child 0 0 parent 0 0
        set ring_shapes [guardring::layout $p [draw::bbox $inner_shapes]]
        set pins {}
        foreach shape $inner_shapes {
            if {[lindex $shape 0] ne "pin"} continue
            lassign $shape kind name layer x0 y0 x1 y1
            lappend ring_shapes [draw::rect $layer $x0 $y0 $x1 $y1]
            lappend pins $shape
        }
        set inner_ports [${inner_generator}::ports $inner_p]
        set ports $inner_ports
        foreach shape $ring_shapes {
            if {[lindex $shape 0] eq "pin" && [lindex $shape 1] ni $ports} {
                lappend pins $shape
                lappend ports [lindex $shape 1]
            }
        }
        draw::paint_shapes $ring_shapes
        draw::label_pins $pins
        set netlist [guardring::netlist $cell $ports $inner $inner_ports]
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
