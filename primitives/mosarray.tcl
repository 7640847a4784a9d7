# MOS array: sg13_lv_nmos or sg13_lv_pmos fingers in one row, diffusion shared where the nets allow

namespace eval mosarray {
    variable defaults {
        type nmos w 1.0 l 0.13 pattern A dummies 1 bulk B strap_w 0.3 strap m2
    }

    # cell geometry beyond the rules
    variable tap_height 0.40
    variable gate_strap_height 0.20

    # kept over the rule where two shapes of different nets meet
    variable margin 0.02

    proc params {user} {
        variable defaults
        set p [dict merge $defaults $user]
        foreach key [dict keys $p] {
            if {$key ni {generator type w l devices pattern dummies bulk strap_w strap}} {
                error "mosarray: unknown parameter $key"
            }
        }
        if {![dict exists $p devices] || [dict size [dict get $p devices]] == 0} {
            error "mosarray: no devices"
        }
        if {[dict get $p type] ni {nmos pmos}} {
            error "mosarray: type must be nmos or pmos, not [dict get $p type]"
        }
        if {[dict get $p strap] ne "m2"} {
            error "mosarray: only Metal2 straps are drawn"
        }
        foreach key {w l strap_w} {
            set value [dict get $p $key]
            if {![string is double -strict $value] || abs($value - [draw::snap $value]) > 1e-9} {
                error "mosarray: $key = $value is not on the 5 nm grid"
            }
        }
        set minimum_w [expr {$rules::cnt_width + 2 * $rules::cnt_act_enc}]
        if {[dict get $p w] < $minimum_w - 1e-9} {
            error "mosarray: w below $minimum_w um leaves no room for a contact"
        }
        if {[dict get $p l] < $rules::gat_width - 1e-9} {
            error "mosarray: l below $rules::gat_width um (Gat.a)"
        }
        if {[dict get $p strap_w] < $rules::m2_width - 1e-9} {
            error "mosarray: strap_w below $rules::m2_width um (M2.a)"
        }

        set bulk [dict get $p bulk]
        set pattern [split [dict get $p pattern] ""]
        dict for {name device} [dict get $p devices] {
            foreach key {nf d g s} {
                if {![dict exists $device $key]} { error "mosarray: device $name has no $key" }
            }
            set count [llength [lsearch -all $pattern $name]]
            set nf [dict get $device nf]
            if {![string is integer -strict $nf] || $nf < 1} {
                error "mosarray: device $name needs a positive finger count"
            }
            if {$count == 0} { error "mosarray: device $name is not in the pattern" }
            if {$nf % $count} { error "mosarray: $nf fingers of $name do not split over $count places" }
            set gate [dict get $device g]
            if {$gate eq $bulk || $gate in [sd_nets $p]} {
                error "mosarray: gate $gate of $name on a drain, source or bulk net is not drawn yet"
            }
        }
        foreach letter $pattern {
            if {![dict exists [dict get $p devices] $letter]} {
                error "mosarray: pattern letter $letter names no device"
            }
        }
        return $p
    }

    proc sd_nets {p} {
        set nets {}
        dict for {name device} [dict get $p devices] {
            foreach key {d s} {
                set net [dict get $device $key]
                if {$net ne [dict get $p bulk] && $net ni $nets} { lappend nets $net }
            }
        }
        return $nets
    }

    proc gate_nets {p} {
        set nets {}
        dict for {name device} [dict get $p devices] {
            set net [dict get $device g]
            if {$net ni $nets} { lappend nets $net }
        }
        return $nets
    }

    proc ports {p} {
        set nets {}
        dict for {name device} [dict get $p devices] {
            foreach key {d g s} {
                set net [dict get $device $key]
                if {$net ne [dict get $p bulk] && $net ni $nets} { lappend nets $net }
            }
        }
        lappend nets [dict get $p bulk]
        return $nets
    }

    # finger sequence from the pattern, each letter taking an equal share of its device
    proc fingers {p} {
        set pattern [split [dict get $p pattern] ""]
        set sequence {}
        foreach letter $pattern {
            set nf [dict get $p devices $letter nf]
            set share [expr {$nf / [llength [lsearch -all $pattern $letter]]}]
            for {set i 0} {$i < $share} {incr i} { lappend sequence $letter }
        }
        return $sequence
    }

    # Each island of diffusion is a list of column nets and the device of each gate between them.
    # Adjacent fingers share a column when they have a net in common; otherwise the
    # diffusion is broken. A new island is turned so that its right column can be shared.
    proc islands {p} {
        set devices [dict get $p devices]
        set sequence [fingers $p]
        set islands {}
        set columns {}
        set gates {}
        for {set i 0} {$i < [llength $sequence]} {incr i} {
            set name [lindex $sequence $i]
            set source [dict get $devices $name s]
            set drain [dict get $devices $name d]
            if {[llength $columns]} {
                set last [lindex $columns end]
                if {$last eq $source} {
                    lappend columns $drain
                    lappend gates $name
                    continue
                } elseif {$last eq $drain} {
                    lappend columns $source
                    lappend gates $name
                    continue
                }
                lappend islands [list $columns $gates]
            }
            set following {}
            if {$i + 1 < [llength $sequence]} {
                set next [lindex $sequence [expr {$i + 1}]]
                set following [list [dict get $devices $next s] [dict get $devices $next d]]
            }
            if {$drain ni $following && $source in $following} {
                set columns [list $drain $source]
            } else {
                set columns [list $source $drain]
            }
            set gates [list $name]
        }
        lappend islands [list $columns $gates]

        if {[dict get $p dummies]} {
            set bulk [dict get $p bulk]
            set islands [linsert $islands 0 [list [list $bulk $bulk] [list {}]]]
            lappend islands [list [list $bulk $bulk] [list {}]]
        }
        return $islands
    }

    # every shape and pin of the cell, in um, with the bottom of the device diffusion at y = 0
    proc layout {p} {
        variable tap_height
        variable gate_strap_height
        variable margin

        set w [dict get $p w]
        set l [dict get $p l]
        set bulk [dict get $p bulk]
        set strap_w [dict get $p strap_w]
        if {[dict get $p type] eq "nmos"} {
            lassign {ndiff ndc ptap psc} diff diff_contact tap tap_contact
        } else {
            lassign {pdiff pdc ntap nsc} diff diff_contact tap tap_contact
        }
        set shapes {}

        # strips and Metal2 tracks
        set cnt $rules::cnt_width
        set strip_half [expr {$rules::v1_width / 2.0 + $rules::v1_m1_enc}]
        set strip_top [expr {$w - $rules::cnt_act_enc + $rules::m1_cnt_endcap}]
        set m1_inset [expr {$rules::cnt_act_enc - $rules::m1_cnt_endcap}]
        set track_space [expr {$strap_w > $rules::m2_wide ? $rules::m2_wide_space : $rules::m2_space}]
        set tracks [sd_nets $p]
        set track_y {}
        set top [expr {$strip_top - $rules::v1_m1_endcap}]
        foreach net $tracks {
            dict set track_y $net [list [expr {$top - $strap_w}] $top]
            set top [expr {$top - $strap_w - $track_space}]
        }
        set strip_bottom [expr {min($rules::cnt_act_enc - $rules::m1_cnt_endcap,
                                    $top + $track_space - $rules::v1_m1_endcap)}]

        # gate straps above, one row per gate net
        set first_strap [expr {$strip_top + $rules::m1_space + $margin}]
        set gate_row_pitch [expr {$gate_strap_height + $rules::m1_space + $margin}]

        # tap rail below, clear of the dummy gate contacts and of the strips
        set dummy_pc_top [expr {-$rules::cnt_gat_act - $margin}]
        set dummy_pad_bottom [expr {$dummy_pc_top - $cnt - $rules::cnt_gat_enc}]
        set rail_top [expr {min($dummy_pad_bottom - $rules::gat_act_space,
                                $strip_bottom - $rules::m1_wide_space + $m1_inset)}]
        set rail_bottom [expr {$rail_top - $tap_height}]

        # columns and gates along x
        set x 0.0
        set column_x {}
        set gate_x {}
        set island_x {}
        foreach island [islands $p] {
            lassign $island columns gates
            set x0 $x
            set contact [expr {$x0 + $rules::cnt_act_enc}]
            set placed_columns {}
            set placed_gates {}
            foreach net $columns device [concat $gates [list {}]] {
                lappend placed_columns [list $net $contact]
                if {[llength $placed_columns] > [llength $gates]} break
                set gate [expr {$contact + $cnt + $rules::cnt_gate_space}]
                lappend placed_gates [list $device $gate]
                set contact [expr {$gate + $l + $rules::cnt_gate_space}]
            }
            set x1 [expr {$contact + $cnt + $rules::cnt_act_enc}]
            lappend island_x [list $x0 $x1 $placed_columns $placed_gates]
            set x [expr {$x1 + $rules::act_space}]
        }
        set xmin [lindex $island_x 0 0]
        set xmax [lindex $island_x end 1]

        set gate_rows {}
        foreach net [gate_nets $p] { lappend gate_rows $net }
        set pad_half [expr {max(($cnt + 2 * $rules::cnt_gat_enc) / 2.0, $l / 2.0)}]
        set gate_centres {}
        set track_columns {}

        foreach island $island_x {
            lassign $island x0 x1 placed_columns placed_gates
            lappend shapes [draw::rect $diff $x0 0 $x1 $w]
            set dummy [expr {[lindex $placed_gates 0 0] eq ""}]

            foreach column $placed_columns {
                lassign $column net cx
                lappend shapes [draw::rect $diff_contact $cx $rules::cnt_act_enc \
                                    [expr {$cx + $cnt}] [expr {$w - $rules::cnt_act_enc}]]
                set mid [expr {$cx + $cnt / 2.0}]
                if {$dummy} continue
                if {$net eq $bulk} {
                    set bottom [expr {$rail_bottom + $m1_inset}]
                } else {
                    set bottom $strip_bottom
                    dict lappend track_columns $net $mid
                }
                lappend shapes [draw::rect m1 [expr {$mid - $strip_half}] $bottom \
                                    [expr {$mid + $strip_half}] $strip_top]
            }

            foreach gate $placed_gates {
                lassign $gate device gx
                set centre [expr {$gx + $l / 2.0}]
                if {$dummy} {
                    set pc_bottom [expr {$dummy_pc_top - $cnt}]
                    lappend shapes [draw::rect poly $gx $dummy_pad_bottom [expr {$gx + $l}] \
                                        [expr {$w + $rules::gat_endcap}]]
                    lappend shapes [draw::rect poly [expr {$centre - $pad_half}] $dummy_pad_bottom \
                                        [expr {$centre + $pad_half}] [expr {$dummy_pc_top + $rules::cnt_gat_enc}]]
                    lappend shapes [draw::rect pc [expr {$centre - $cnt / 2.0}] $pc_bottom \
                                        [expr {$centre + $cnt / 2.0}] $dummy_pc_top]
                    continue
                }
                set net [dict get $p devices $device g]
                set row [lsearch $gate_rows $net]
                set strap_bottom [expr {$first_strap + $row * $gate_row_pitch}]
                set pc_bottom [expr {$strap_bottom + ($gate_strap_height - $cnt) / 2.0}]
                set pc_top [expr {$pc_bottom + $cnt}]
                lappend shapes [draw::rect poly $gx [expr {-$rules::gat_endcap}] [expr {$gx + $l}] \
                                    [expr {$pc_top + $rules::cnt_gat_enc}]]
                lappend shapes [draw::rect poly [expr {$centre - $pad_half}] [expr {$pc_bottom - $rules::cnt_gat_enc}] \
                                    [expr {$centre + $pad_half}] [expr {$pc_top + $rules::cnt_gat_enc}]]
                lappend shapes [draw::rect pc [expr {$centre - $cnt / 2.0}] $pc_bottom \
                                    [expr {$centre + $cnt / 2.0}] $pc_top]
                dict lappend gate_centres $net $centre
            }

            # dummy: one Metal1 plate over its columns and gate contact, down to the rail
            if {$dummy} {
                set left [expr {[lindex $placed_columns 0 1] + $cnt / 2.0 - $strip_half}]
                set right [expr {[lindex $placed_columns end 1] + $cnt / 2.0 + $strip_half}]
                lappend shapes [draw::rect m1 $left [expr {$rail_bottom + $m1_inset}] $right $strip_top]
            }
        }

        # gate straps in Metal1
        set strap_end [expr {$cnt / 2.0 + $rules::m1_cnt_endcap}]
        set minimum_length [expr {$rules::m1_area / $gate_strap_height}]
        foreach net $gate_rows {
            set centres [lsort -real [dict get $gate_centres $net]]
            set x0 [expr {[lindex $centres 0] - $strap_end}]
            set x1 [expr {[lindex $centres end] + $strap_end}]
            if {$x1 - $x0 < $minimum_length} {
                set grow [expr {($minimum_length - ($x1 - $x0)) / 2.0 + 0.005}]
                set x0 [expr {$x0 - $grow}]
                set x1 [expr {$x1 + $grow}]
            }
            set y0 [expr {$first_strap + [lsearch $gate_rows $net] * $gate_row_pitch}]
            set y1 [expr {$y0 + $gate_strap_height}]
            lappend shapes [draw::rect m1 $x0 $y0 $x1 $y1]
            dict set pins $net [list m1 $x0 $y0 $x1 $y1]
        }

        # drain and source tracks in Metal2, one via stack per column
        set via_half [expr {($rules::v1_width + 2 * $rules::m2_v1_enc) / 2.0}]
        foreach net $tracks {
            lassign [dict get $track_y $net] y0 y1
            set centres [lsort -real [dict get $track_columns $net]]
            set x0 [expr {[lindex $centres 0] - $via_half - $rules::m2_v1_endcap}]
            set x1 [expr {[lindex $centres end] + $via_half + $rules::m2_v1_endcap}]
            set minimum_length [expr {$rules::m2_area / $strap_w}]
            if {$x1 - $x0 < $minimum_length} {
                set grow [expr {($minimum_length - ($x1 - $x0)) / 2.0 + 0.005}]
                set x0 [expr {$x0 - $grow}]
                set x1 [expr {$x1 + $grow}]
            }
            lappend shapes [draw::rect m2 $x0 $y0 $x1 $y1]
            foreach mid $centres {
                lappend shapes [draw::rect v1 [expr {$mid - $via_half}] $y0 [expr {$mid + $via_half}] $y1]
            }
            dict set pins $net [list m2 $x0 $y0 $x1 $y1]
        }

        # tap rail
        lappend shapes [draw::rect $tap $xmin $rail_bottom $xmax $rail_top]
        lappend shapes [draw::rect $tap_contact [expr {$xmin + $rules::cnt_act_enc}] [expr {$rail_bottom + $rules::cnt_act_enc}] \
                            [expr {$xmax - $rules::cnt_act_enc}] [expr {$rail_top - $rules::cnt_act_enc}]]
        set rail [list m1 [expr {$xmin + $m1_inset}] [expr {$rail_bottom + $m1_inset}] \
                      [expr {$xmax - $m1_inset}] [expr {$rail_top - $m1_inset}]]
        lappend shapes [draw::rect {*}$rail]
        dict set pins $bulk $rail

        if {[dict get $p type] eq "pmos"} {
            set enclosure $rules::nw_pdiff_enc
            set shapes [linsert $shapes 0 [draw::rect nwell [expr {$xmin - $enclosure}] [expr {$rail_bottom - $enclosure}] \
                                              [expr {$xmax + $enclosure}] [expr {$w + $enclosure}]]]
        }

        foreach net [ports $p] {
            lappend shapes [draw::pin $net {*}[dict get $pins $net]]
        }
        return $shapes
    }

    proc netlist {cell p} {
        if {[dict get $p type] eq "nmos"} { set model sg13_lv_nmos } else { set model sg13_lv_pmos }
        set size "w=[dict get $p w]u l=[dict get $p l]u"
        set bulk [dict get $p bulk]
        set lines [list "* $cell, written by primitives/mosarray.tcl from its parameters" \
                       ".subckt $cell [join [ports $p] " "]"]
        dict for {name device} [dict get $p devices] {
            for {set i 1} {$i <= [dict get $device nf]} {incr i} {
                lappend lines "X$name$i [dict get $device d] [dict get $device g] [dict get $device s] $bulk $model $size"
            }
        }
        if {[dict get $p dummies]} {
            foreach side {LEFT RIGHT} {
                lappend lines "XDUMMY$side $bulk $bulk $bulk $bulk $model $size"
            }
        }
        lappend lines ".ends"
        return "[join $lines \n]\n"
    }

    proc build {cell p} {
        draw::paint_shapes [layout $p]
        draw::label_pins [layout $p]
    }
}
