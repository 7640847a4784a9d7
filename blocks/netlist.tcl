# Netlists a block schematic as a .subckt: tclsh blocks/netlist.tcl SCHEMATIC OUT [SIZES ...]
# SIZES files are read after the committed sizes.tcl, through the project's xschemrc.

namespace eval netlist {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc netlist::schematic {schematic out {sizes {}}} {
    variable root
    set cell [file rootname [file tail $schematic]]
    set folder [file dirname [file normalize $out]]
    file mkdir $folder
    set raw [file normalize $out].tmp
    file delete -force $out $raw

    # Many xschem processes started in one second can fail without the memory undo buffer.
    set command [list env PDK=ihp-sg13g2 NOSCELL_SIZES=[lmap file $sizes {file normalize $file}] \
        xschem -n -s -q -x --rcfile [file join $root xschemrc] --tcl {set undo_type memory} \
        -o $folder -N [file tail $raw] [file normalize $schematic]]
    if {[catch {exec {*}$command 2>@1} message]} {
        error "xschem failed on $schematic: $message"
    }
    if {![file exists $raw]} {
        error "xschem wrote no netlist for $schematic"
    }

    # xschem comments out the top .subckt line
    set channel [open $raw]
    set lines {}
    foreach line [split [read $channel] \n] {
        if {$line eq ".end"} {
            continue
        }
        regsub {^\*\*\.subckt } $line {.subckt } line
        regsub {^\*\*\.ends} $line {.ends} line
        lappend lines $line
    }
    close $channel
    set text [join $lines \n]
    if {![regexp -line "^\\.subckt $cell " $text]} {
        error "$raw has no .subckt $cell line"
    }
    set channel [open $out w]
    puts $channel $text
    close $channel
    file delete $raw
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh blocks/netlist.tcl SCHEMATIC OUT \[SIZES ...\]"
        exit 1
    }
    if {[catch {netlist::schematic [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]} message]} {
        puts stderr "netlist.tcl: $message"
        exit 1
    }
}
