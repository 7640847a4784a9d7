# Differential pair: two matched devices in a two-dimensional common centroid, end dummies

namespace eval diffpair {
    variable defaults {type nmos w 1.0 l 0.13 nfa 4 nfb 4 pattern ABBA/BAAB dummies edge strap_w 0.3}
    variable order {DA DB GA GB S B}

    # nfa and nfb are equal in normal use; they differ only for a planted fault
    proc params {user} {
        variable defaults
        set p [mosarray::wrapper_params diffpair $defaults $user AB/]
        set devices [list A [list nf [dict get $p nfa] d DA g GA s S] \
                          B [list nf [dict get $p nfb] d DB g GB s S]]
        dict set p array [mosarray::wrapped $p $devices {rows facing tracks source_apart}]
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
        return [mosarray::netlist $cell [dict get $p array] primitives/diffpair.tcl [ports $p]]
    }
}
