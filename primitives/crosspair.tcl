# Cross-coupled pair: wired as a latch inside the cell, or with both gates brought out

namespace eval crosspair {
    variable defaults {type nmos w 1.0 l 0.13 nf 2 pattern AB wiring latch dummies edge strap_w 0.3}

    proc params {user} {
        variable defaults
        set p [mosarray::wrapper_params crosspair $defaults $user AB/]
        if {[dict get $p wiring] ni {latch gates}} {
            error "crosspair: wiring must be latch or gates, not [dict get $p wiring]"
        }
        if {[dict get $p wiring] eq "latch" && ![regexp {^A+B+$} [dict get $p pattern]]} {
            error "crosspair: the latch is drawn in one row of the form A..AB..B, not [dict get $p pattern]"
        }

        # The array is drawn with its gates brought out, and the latch adds its own cross wiring.
        set nf [dict get $p nf]
        set devices [list A [list nf $nf d DA g GA s S] B [list nf $nf d DB g GB s S]]
        dict set p array [mosarray::wrapped $p $devices]
        if {[dict get $p wiring] eq "latch"} {
            set devices [list A [list nf $nf d DA g DB s S] B [list nf $nf d DB g DA s S]]
            dict set p latch [mosarray::wrapped $p $devices]
        }
        return $p
    }

    proc ports {p} {
        if {[dict get $p wiring] eq "latch"} {
            return {DA DB S B}
        }
        return {DA DB GA GB S B}
    }

    proc layout {p} {
        set shapes [mosarray::layout [dict get $p array]]
        if {[dict get $p wiring] eq "gates"} {
            return $shapes
        }
        set kept {}
        set pins {}
        foreach shape $shapes {
            if {[lindex $shape 0] eq "pin"} {
                dict set pins [lindex $shape 1] [lrange $shape 3 end]
                if {[lindex $shape 1] in {GA GB}} continue
            }
            lappend kept $shape
        }
        return [concat $kept [cross_wiring $pins]]
    }

    # DA rises beside its track and crosses in Metal2 to the B gate strap, and DB is its mirror
    # image crossing in Metal3 above it. A second level repeats both crossings with the layers
    # swapped, joined at the risers only, and both landings carry one Metal2 and Metal3 pad, so
    # that each net has the same metal but for DB's short Metal3 drop: the mirror image of the
    # cell is the cell with A and B and the two levels exchanged. With one level and bare
    # landings, the Metal3 route drew 0.08 fF more to the bulk and the latch 680 uV of offset
    # (signoff extract and the crosspair deck at tt, not kept).
    proc cross_wiring {pins} {
        set margin 0.02
        lassign [dict get $pins GA] ga_x0 ga_y0 ga_x1 ga_y1
        lassign [dict get $pins GB] gb_x0 gb_y0 gb_x1 gb_y1
        lassign [dict get $pins DA] da_x0 da_y0 da_x1 da_y1
        lassign [dict get $pins DB] db_x0 db_y0 db_x1 db_y1
        set middle [expr {($ga_x1 + $gb_x0) / 2.0}]
        set strap_y [expr {($ga_y0 + $ga_y1) / 2.0}]

        set cut [expr {$rules::v1_width / 2.0}]
        set half [expr {$cut + $rules::m2_v1_enc}]
        set m1_pad_x [expr {$cut + $rules::v1_m1_endcap}]
        set m1_pad_y [expr {$cut + $rules::v1_m1_enc}]
        set endcap [expr {$cut + $rules::m2_v1_endcap}]
        set m3_end [expr {$rules::v2_width / 2.0 + $rules::m3_v2_endcap}]
        set pad_x [expr {$cut + 0.08}]

        # landing pads on the straps, clear of the tracks below
        set land_b [expr {max($gb_x0 + $m1_pad_x, $middle + $pad_x + ($rules::m2_space + $margin) / 2.0)}]
        if {$land_b + $m1_pad_x > $gb_x1 + 1e-9} {
            error "crosspair: the gate strap is too short for the latch wiring"
        }
        set land_a [expr {2 * $middle - $land_b}]
        set pad_y0 [expr {max($da_y1, $db_y1) + $rules::m2_space + $margin}]
        set pad_y1 [expr {max($pad_y0 + $rules::m2_area / (2 * $pad_x) + 0.005, $strap_y + $half)}]

        # risers and the two crossing levels
        set riser_right [expr {min(($da_x0 + $da_x1) / 2.0 + $half, $land_a - $pad_x - $rules::m2_space - $margin)}]
        set riser_left [expr {$riser_right - 2 * $half}]
        set riser_a [expr {($riser_left + $riser_right) / 2.0}]
        set riser_b [expr {2 * $middle - $riser_a}]
        set pitch [expr {2 * $half + $rules::m2_space + $margin}]
        set levels {}
        foreach level {0 1} {
            set y0 [expr {$pad_y1 + $rules::m2_space + $margin + $level * $pitch}]
            lappend levels [list $y0 [expr {$y0 + 2 * $half}] [expr {$y0 + $half}]]
        }
        set riser_top [expr {[lindex $levels end 2] + $endcap}]
        set shapes {}

        # tracks extended to the risers, the risers, the drops and the landings
        lappend shapes [draw::rect m2 [expr {$riser_a - $half}] $da_y0 $da_x1 $da_y1]
        lappend shapes [draw::rect m2 [expr {$riser_a - $half}] $da_y0 [expr {$riser_a + $half}] $riser_top]
        lappend shapes [draw::rect m2 $db_x0 $db_y0 [expr {$riser_b + $half}] $db_y1]
        lappend shapes [draw::rect m2 [expr {$riser_b - $half}] $db_y0 [expr {$riser_b + $half}] $riser_top]
        lassign [lindex $levels 0] level_y0 level_y1 level_mid
        lappend shapes [draw::rect m2 [expr {$land_b - $half}] $pad_y1 [expr {$land_b + $half}] $level_y1]
        lappend shapes [draw::rect m3 [expr {$land_a - $half}] $pad_y1 [expr {$land_a + $half}] $level_y1]
        foreach land [list $land_a $land_b] {
            lappend shapes [draw::rect m2 [expr {$land - $pad_x}] $pad_y0 [expr {$land + $pad_x}] $pad_y1]
            lappend shapes [draw::rect m3 [expr {$land - $pad_x}] $pad_y0 [expr {$land + $pad_x}] $pad_y1]
            lappend shapes [draw::rect v2 [expr {$land - $half}] [expr {$pad_y1 - 2 * $half}] \
                                [expr {$land + $half}] $pad_y1]
            lappend shapes [draw::rect m1 [expr {$land - $m1_pad_x}] [expr {$strap_y - $m1_pad_y}] \
                                [expr {$land + $m1_pad_x}] [expr {$strap_y + $m1_pad_y}]]
            lappend shapes [draw::rect v1 [expr {$land - $half}] [expr {$strap_y - $half}] \
                                [expr {$land + $half}] [expr {$strap_y + $half}]]
        }

        # first level: DA in Metal2 and DB in Metal3, both joined at each end;
        # second level: DA in Metal3 and DB in Metal2, joined at the risers only
        foreach level $levels da_layer {m2 m3} {
            lassign $level y0 y1 mid
            if {$da_layer eq "m2"} {
                lappend shapes [draw::rect m2 [expr {$riser_a - $m3_end}] $y0 [expr {$land_b + $half}] $y1]
                lappend shapes [draw::rect m3 [expr {$land_a - $half}] $y0 [expr {$riser_b + $m3_end}] $y1]
                set via_x $riser_b
            } else {
                lappend shapes [draw::rect m3 [expr {$riser_a - $m3_end}] $y0 [expr {$land_b + $half}] $y1]
                lappend shapes [draw::rect m2 [expr {$land_a - $half}] $y0 [expr {$riser_b + $m3_end}] $y1]
                set via_x $riser_a
            }
            lappend shapes [draw::rect v2 [expr {$via_x - $half}] [expr {$mid - $half}] \
                                [expr {$via_x + $half}] [expr {$mid + $half}]]
        }
        return $shapes
    }

    proc netlist {cell p} {
        set array [dict get $p [expr {[dict get $p wiring] eq "latch" ? "latch" : "array"}]]
        return [mosarray::netlist $cell $array primitives/crosspair.tcl [ports $p]]
    }
}
