# Sources the drawing helpers and every generator, in the order they build on each other

namespace eval library {
    variable generators {mosarray diffpair crosspair mirror guardring}
}

apply {{here} {
    foreach part [concat {rules draw case} $library::generators] {
        uplevel #0 [list source [file join $here $part.tcl]]
    }
}} [file dirname [file normalize [info script]]]
