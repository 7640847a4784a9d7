# Sources the drawing helpers and every generator, in the order they build on each other

namespace eval library {
    variable generators {mosarray diffpair crosspair mirror guardring}

    proc generator {params} {
        variable generators
        set generator [dict get $params generator]
        if {$generator ni $generators} {
            error "unknown generator $generator"
        }
        return $generator
    }
}

apply {{here} {
    foreach part [concat {rules draw case} $library::generators] {
        uplevel #0 [list source [file join $here $part.tcl]]
    }
}} [file dirname [file normalize [info script]]]
