# Kit set-up, then the project's symbols and the block sizes
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
set noscell_root [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :$noscell_root
foreach sizes [lsort [glob -nocomplain [file join $noscell_root blocks * sizes.tcl]]] {
    source $sizes
}

# A sizing run netlists its candidates from their own sizes files, read after the committed ones.
if {[info exists env(NOSCELL_SIZES)]} {
    foreach sizes $env(NOSCELL_SIZES) {
        source $sizes
    }
}
