# Sizing script of the TE comparator

# Sweep
# Each variable takes every value of its list and the grid is their product. Variables left out
# keep the start point's value.
set sweep {
    MD0_w {0.5}
    MD0_nf {2}
    MD3_w {0.5}
    MD3_nf {3}
}

# Matched devices copy their leader: a device name copies w, l and nf, a variable name only itself
set follow {
    M1 M0
    M3 M2
    M5 M4
    M7 M6
    M9 M8
    M13 M12
}

# Candidates failing any of these expressions are dropped before netlisting
set require {
    {$M10_nf % 4 == 0}
}

# Library and command line
set size_dir [file dirname [file normalize [info script]]]
source [file join [file dirname $size_dir] netlist.tcl]
source [file join $size_dir groups.tcl]
foreach part {run rows probe split main} {
    source [file join $size_dir size_$part.tcl]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {size::main $argv} message]} {
        puts stderr "size.tcl: $message"
        exit 1
    }
    exit $size::status
}
