# Drawing helpers shared by the generators: shapes are planned as lists, then painted in Magic

namespace eval draw {
    variable grid 0.005

    proc snap {value} {
        variable grid
        return [format %.3f [expr {round($value / $grid) * $grid}]]
    }

    # shape and label records
    proc rect {layer x0 y0 x1 y1} {
        return [list rect $layer [snap $x0] [snap $y0] [snap $x1] [snap $y1]]
    }

    proc pin {name layer x0 y0 x1 y1} {
        return [list pin $name $layer [snap $x0] [snap $y0] [snap $x1] [snap $y1]]
    }

    proc shift {shapes dx dy} {
        set moved {}
        foreach shape $shapes {
            if {[lindex $shape 0] eq "rect"} {
                lassign $shape kind layer x0 y0 x1 y1
                lappend moved [rect $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
            } else {
                lassign $shape kind name layer x0 y0 x1 y1
                lappend moved [pin $name $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
            }
        }
        return $moved
    }

    proc bbox {shapes} {
        set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
        foreach shape $shapes {
            if {[lindex $shape 0] ne "rect"} continue
            lassign $shape kind layer a b c d
            set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
            set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
        }
        return [list $x0 $y0 $x1 $y1]
    }

    # Magic painting; paint before labels so each label lands on its metal
    proc paint_shapes {shapes} {
        foreach shape $shapes {
            if {[lindex $shape 0] ne "rect"} continue
            lassign $shape kind layer x0 y0 x1 y1
            box ${x0}um ${y0}um ${x1}um ${y1}um
            paint $layer
        }
    }

    # cut and contact layers that Magic joins to each metal, which a label must not sit on
    variable cuts {m1 {v1 ndc pdc psc nsc pc} m2 {v1 v2} m3 {v2 v3}}

    # A point on the pin's metal as near its middle as no cut allows. Magic cuts a label drawn over
    # the whole pin down to some tile of it, and moves one that lands on a cut to the cut's layer.
    proc label_point {pin obstacles} {
        variable cuts
        lassign $pin kind name layer x0 y0 x1 y1
        set x [expr {($x0 + $x1) / 2.0}]
        set y [expr {($y0 + $y1) / 2.0}]
        set blocked {}
        if {[dict exists $cuts $layer]} {
            foreach shape $obstacles {
                lassign $shape kind cut a b c d
                if {$kind eq "rect" && $cut in [dict get $cuts $layer] && $b <= $y && $y <= $d} {
                    lappend blocked [list $a $c]
                }
            }
        }

        # the free stretches of the middle line, and the middle of the one nearest the pin's middle
        set free [list [list $x0 $x1]]
        foreach span $blocked {
            lassign $span a c
            set kept {}
            foreach stretch $free {
                lassign $stretch f0 f1
                if {$c <= $f0 || $a >= $f1} {
                    lappend kept $stretch
                    continue
                }
                if {$a > $f0} { lappend kept [list $f0 $a] }
                if {$c < $f1} { lappend kept [list $c $f1] }
            }
            set free $kept
        }
        set best {}
        foreach stretch $free {
            lassign $stretch f0 f1
            if {$f1 - $f0 < 0.02} continue
            set distance [expr {$x < $f0 ? $f0 - $x : ($x > $f1 ? $x - $f1 : 0)}]
            if {![llength $best] || $distance < [lindex $best 0]} {
                set best [list $distance [expr {$distance == 0 ? $x : ($f0 + $f1) / 2.0}]]
            }
        }
        if {![llength $best]} {
            error "pin $name has no room for its label beside the cuts on [lindex $pin 2]"
        }
        return [list [snap [lindex $best 1]] [snap $y]]
    }

    # A batch Magic can hang in "port NAME make", so the label is selected first. OBSTACLES are
    # the shapes that lie under the pins, the pins' own cell by default.
    proc label_pins {shapes {obstacles {}}} {
        if {![llength $obstacles]} { set obstacles $shapes }
        set index 0
        foreach shape $shapes {
            if {[lindex $shape 0] ne "pin"} continue
            lassign $shape kind name layer
            lassign [label_point $shape $obstacles] x y
            box ${x}um ${y}um ${x}um ${y}um
            label $name c $layer
            select clear
            findlabel $name
            port make [incr index]
        }
        select clear
    }
}
