# Current mirror: a diode-connected reference R and an output O of ratio N, interleaved, with dummies

namespace eval mirror {
    variable defaults {type nmos w 1.0 l 0.13 nf 2 ratio 1 pattern ORRO dummies 1 strap_w 0.3}
    variable order {DREF DOUT S B}

    proc params {user} {
        variable defaults
        set p [mosarray::wrapper_params mirror $defaults $user RO]
        set ratio [dict get $p ratio]
        if {![string is integer -strict $ratio] || $ratio < 1} {
            error "mirror: ratio must be a positive whole number, not $ratio"
        }
        set nf [dict get $p nf]
        if {![string is integer -strict $nf] || $nf < 1} {
            error "mirror: nf must be a positive whole number, not $nf"
        }
        set devices [list R [list nf $nf d DREF g DREF s S] \
                          O [list nf [expr {$nf * $ratio}] d DOUT g DREF s S]]
        dict set p array [mosarray::wrapped $p $devices]
        return $p
    }

    proc ports {p} {
        variable order
        return $order
    }

    proc layout {p} {
        return [mosarray::layout [dict get $p array]]
    }

    proc netlist {cell p} {
        return [mosarray::netlist $cell [dict get $p array] primitives/mirror.tcl [ports $p]]
    }
}
