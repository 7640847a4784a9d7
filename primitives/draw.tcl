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

    # A batch Magic can hang in "port NAME make", so the label is selected first.
    proc label_pins {shapes} {
        set index 0
        foreach shape $shapes {
            if {[lindex $shape 0] ne "pin"} continue
            lassign $shape kind name layer x0 y0 x1 y1
            box ${x0}um ${y0}um ${x1}um ${y1}um
            label $name c $layer
            select clear
            findlabel $name
            port make [incr index]
        }
        select clear
    }
}
