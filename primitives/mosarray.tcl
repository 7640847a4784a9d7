# MOS array: sg13_lv_nmos or sg13_lv_pmos fingers in one or more rows, diffusion shared where the nets allow

namespace eval mosarray {
    variable defaults {
        type nmos w 1.0 l 0.13 pattern A dummies 1 bulk B strap_w 0.3 strap m2
        rows stacked tracks devices
    }

    # cell geometry beyond the rules
    variable tap_height 0.40
    variable gate_strap_height 0.20
    variable row_gap 0.30
    variable jumper_width 0.30
    variable bulk_riser_width 0.40

    # kept over the rule where two shapes of different nets meet
    variable margin 0.02

    proc params {user} {
        variable defaults
        set p [dict merge $defaults $user]
        foreach key [dict keys $p] {
            if {$key ni {generator type w l devices pattern dummies bulk strap_w strap rows tracks}} {
                error "mosarray: unknown parameter $key"
            }
        }
        if {![dict exists $p devices] || [dict size [dict get $p devices]] == 0} {
            error "mosarray: no devices"
        }
        if {[dict get $p type] ni {nmos pmos}} {
            error "mosarray: type must be nmos or pmos, not [dict get $p type]"
        }
        if {[dict get $p dummies] ni {0 1 edge}} {
            error "mosarray: dummies must be 0, 1 or edge, not [dict get $p dummies]"
        }
        if {[dict get $p strap] ne "m2"} {
            error "mosarray: only Metal2 straps are drawn"
        }
        if {[dict get $p rows] ni {stacked facing}} {
            error "mosarray: rows must be stacked or facing, not [dict get $p rows]"
        }
        if {[dict get $p tracks] ni {devices source_apart}} {
            error "mosarray: tracks must be devices or source_apart, not [dict get $p tracks]"
        }
        foreach key {w l strap_w} {
            set value [dict get $p $key]
            if {![string is double -strict $value] || abs($value - [draw::snap $value]) > 1e-9} {
                error "mosarray: $key = $value is not on the 5 nm grid"
            }
        }
        if {[dict get $p w] < $rules::act_width - 1e-9} {
            error "mosarray: w below $rules::act_width um (Act.a)"
        }
        if {[dict get $p l] < $rules::gat_width - 1e-9} {
            error "mosarray: l below $rules::gat_width um (Gat.a)"
        }
        if {[dict get $p strap_w] < $rules::m2_width - 1e-9} {
            error "mosarray: strap_w below $rules::m2_width um (M2.a)"
        }

        set rows [split [dict get $p pattern] /]
        if {"" in $rows} {
            error "mosarray: pattern [dict get $p pattern] has an empty row"
        }
        set bulk [dict get $p bulk]
        set pattern [split [join $rows ""] ""]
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
            if {[dict get $device g] eq $bulk} {
                error "mosarray: gate of $name on the bulk net is not drawn"
            }
        }
        foreach letter $pattern {
            if {![dict exists [dict get $p devices] $letter]} {
                error "mosarray: pattern letter $letter names no device"
            }
        }
        jumpers $p
        return $p
    }

    # A finger narrower than a contact is drawn as the kit's PCell draws it, a channel strip of w
    # centred on a pad of contact height at every column. The row is laid out from the pad, and the
    # gate moves out to Gat.d from the pad edge.
    proc narrow {p} {
        return [expr {[dict get $p w] < $rules::cnt_width + 2 * $rules::cnt_act_enc - 1e-9}]
    }

    proc pad_height {p} {
        if {[narrow $p]} {
            return [expr {$rules::cnt_width + 2 * $rules::cnt_act_enc}]
        }
        return [dict get $p w]
    }

    proc gate_space {p} {
        if {[narrow $p]} {
            return [expr {$rules::cnt_act_enc + $rules::gat_act_space}]
        }
        return $rules::cnt_gate_space
    }

    # Generators built on the array: their own parameters merged and checked, and the array they draw
    proc wrapper_params {generator defaults user letters} {
        set p [dict merge $defaults $user]
        set known [concat generator [dict keys $defaults]]
        foreach key [dict keys $p] {
            if {$key ni $known} {
                error "$generator: unknown parameter $key"
            }
        }
        if {[regexp "\[^$letters\]" [dict get $p pattern]]} {
            set names [split $letters ""]
            set allowed "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
            error "$generator: pattern [dict get $p pattern] may hold only $allowed"
        }
        return $p
    }

    proc wrapped {p devices {form {}}} {
        set array [dict merge [dict create devices $devices bulk B] $form]
        foreach key {type w l pattern dummies strap_w} {
            dict set array $key [dict get $p $key]
        }
        return [params $array]
    }

    proc device_order {p row} {
        set names [dict keys [dict get $p devices]]
        if {$row % 2} { set names [lreverse $names] }
        return $names
    }

    proc sd_nets {p {row 0}} {
        set nets {}
        foreach name [device_order $p $row] {
            foreach key {d s} {
                set net [dict get $p devices $name $key]
                if {$net ne [dict get $p bulk] && $net ni $nets} { lappend nets $net }
            }
        }
        return $nets
    }

    proc gate_nets {p {row 0}} {
        set nets {}
        foreach name [device_order $p $row] {
            set net [dict get $p devices $name g]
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

    # A gate net on a drain or source, or one that runs in several rows, is joined by a
    # Metal2 riser beyond one end of the cell: the first such gate net on the left, the next on the right.
    proc jumpers {p} {
        set rows [split [dict get $p pattern] /]
        set sides {}
        set index 0
        foreach net [gate_nets $p] {
            set in_rows 0
            foreach row $rows {
                foreach letter [split $row ""] {
                    if {[dict get $p devices $letter g] eq $net} { incr in_rows; break }
                }
            }
            if {$net ni [sd_nets $p] && $in_rows < 2} continue
            set side [expr {$index % 2 ? "right" : "left"}]
            dict for {other other_side} $sides {
                if {$other_side eq $side} {
                    error "mosarray: gate nets $other and $net both need a riser on the $side"
                }
            }
            dict set sides $net $side
            incr index
        }
        return $sides
    }

    # finger sequence of each row, each letter of the pattern taking an equal share of its device
    proc fingers {p} {
        set rows [split [dict get $p pattern] /]
        set pattern [split [join $rows ""] ""]
        set sequences {}
        foreach row $rows {
            set sequence {}
            foreach letter [split $row ""] {
                set nf [dict get $p devices $letter nf]
                set share [expr {$nf / [llength [lsearch -all $pattern $letter]]}]
                for {set i 0} {$i < $share} {incr i} { lappend sequence $letter }
            }
            lappend sequences $sequence
        }
        return $sequences
    }

    # Each island of diffusion is a list of column nets and the device of each gate between them.
    # Adjacent fingers share a column when they have a net in common; otherwise the
    # diffusion is broken. A new island is turned so that its right column can be shared, and
    # one that shares nothing either side is turned the other way from the island before it, so
    # that two devices without a common net (switches AB) are mirror images.
    proc islands {p {row 0}} {
        set devices [dict get $p devices]
        set sequence [lindex [fingers $p] $row]
        set islands {}
        set columns {}
        set gates {}
        set turned 1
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
            } elseif {$drain in $following || $source in $following || $turned} {
                set columns [list $source $drain]
            } else {
                set columns [list $drain $source]
            }
            set turned [expr {[lindex $columns 0] eq $drain}]
            set gates [list $name]
        }
        lappend islands [list $columns $gates]

        # An island dummy has its own diffusion on the bulk net and no device name. An edge
        # dummy, marked =, sits on the outer column of the row with its gate on the bulk net.
        set bulk [dict get $p bulk]
        switch -- [dict get $p dummies] {
            1 {
                set islands [linsert $islands 0 [list [list $bulk $bulk] [list {}]]]
                lappend islands [list [list $bulk $bulk] [list {}]]
            }
            edge {
                lassign [lindex $islands 0] columns gates
                lset islands 0 [list [linsert $columns 0 [lindex $columns 0]] [linsert $gates 0 =]]
                lassign [lindex $islands end] columns gates
                lset islands end [list [concat $columns [lindex $columns end]] [concat $gates =]]
            }
        }
        return $islands
    }

    # the nets on the two outer columns of a row, which its edge dummies sit on
    proc edge_nets {p row} {
        set islands [islands $p $row]
        return [list [lindex $islands 0 0 0] [lindex $islands end 0 end]]
    }

    # Nets whose x extents come closer than space share no slot. Each net takes the
    # lowest slot free of conflict, so nets side by side (the A and B halves of AB) share one.
    proc slots {nets extents space {lowest {}}} {
        set slots {}
        foreach net $nets {
            lassign [dict get $extents $net] x0 x1
            set slot [expr {[dict exists $lowest $net] ? [dict get $lowest $net] : 0}]
            while 1 {
                set free 1
                foreach {other other_slot} $slots {
                    if {$other_slot != $slot} continue
                    lassign [dict get $extents $other] o0 o1
                    if {$x0 < $o1 + $space && $o0 < $x1 + $space} { set free 0; break }
                }
                if {$free} break
                incr slot
            }
            lappend slots $net $slot
        }
        return $slots
    }

    # A short strap or track grows to its least length, away from the middle of the row when it
    # lies to one side, so that the halves of a mirrored pair stay mirror images and apart.
    proc grow_to {x0 x1 length {middle {}}} {
        if {$x1 - $x0 >= $length} {
            return [list $x0 $x1]
        }
        set grow [expr {$length - ($x1 - $x0) + 0.01}]
        set centre [expr {($x0 + $x1) / 2.0}]
        if {$middle eq "" || abs($centre - $middle) < 1e-6} {
            return [list [expr {$x0 - $grow / 2.0}] [expr {$x1 + $grow / 2.0}]]
        } elseif {$centre < $middle} {
            return [list [expr {$x0 - $grow}] $x1]
        }
        return [list $x0 [expr {$x1 + $grow}]]
    }

    # With source_apart the source tracks come first, nearest the diffusion, and the drain tracks
    # one empty slot further on, so that a pair's drains couple little to its tail node.
    proc track_slots {p tracks extents space} {
        if {[dict get $p tracks] eq "devices"} {
            return [slots $tracks $extents $space]
        }
        set drains {}
        dict for {name device} [dict get $p devices] {
            lappend drains [dict get $device d]
        }
        set sources {}
        set others {}
        foreach net $tracks {
            if {$net in $drains} { lappend others $net } else { lappend sources $net }
        }
        set taken [slots $sources $extents $space]
        set first [expr {[llength $sources] ? [tcl::mathfunc::max {*}[dict values $taken]] + 2 : 0}]
        set lowest {}
        foreach net $others {
            dict set lowest $net $first
        }
        return [slots [concat $sources $others] $extents $space $lowest]
    }

    # One row with the bottom of its contact diffusion at y = 0. Besides its shapes it gives
    # the Metal1 gate straps, the Metal2 tracks and the Metal1 bulk rail by net, for the joins.
    proc row_layout {p row sides full_tracks} {
        variable tap_height
        variable gate_strap_height
        variable margin

        set w [dict get $p w]
        set height [pad_height $p]
        set gate_space [gate_space $p]
        set l [dict get $p l]
        set bulk [dict get $p bulk]
        set strap_w [dict get $p strap_w]
        if {[dict get $p type] eq "nmos"} {
            lassign {ndiff ndc ptap psc} diff diff_contact tap tap_contact
        } else {
            lassign {pdiff pdc nsd nsc} diff diff_contact tap tap_contact
        }
        set shapes {}
        set cnt $rules::cnt_width

        # columns and gates along x
        set x 0.0
        set island_x {}
        foreach island [islands $p $row] {
            lassign $island columns gates
            set x0 $x
            set contact [expr {$x0 + $rules::cnt_act_enc}]
            set placed_columns {}
            set placed_gates {}
            foreach net $columns device [concat $gates [list {}]] {
                lappend placed_columns [list $net $contact]
                if {[llength $placed_columns] > [llength $gates]} break
                set gate [expr {$contact + $cnt + $gate_space}]
                lappend placed_gates [list $device $gate]
                set contact [expr {$gate + $l + $gate_space}]
            }
            set x1 [expr {$contact + $cnt + $rules::cnt_act_enc}]
            lappend island_x [list $x0 $x1 $placed_columns $placed_gates]
            set x [expr {$x1 + $rules::act_space}]
        }
        set xmin [lindex $island_x 0 0]
        set xmax [lindex $island_x end 1]

        # columns and gate centres by net
        set track_columns {}
        set gate_centres {}
        foreach island $island_x {
            lassign $island x0 x1 placed_columns placed_gates
            if {[lindex $placed_gates 0 0] eq ""} continue
            foreach column $placed_columns {
                lassign $column net cx
                if {$net ne $bulk} { dict lappend track_columns $net [expr {$cx + $cnt / 2.0}] }
            }
            foreach gate $placed_gates {
                lassign $gate device gx
                if {$device eq "="} continue
                dict lappend gate_centres [dict get $p devices $device g] [expr {$gx + $l / 2.0}]
            }
        }
        set tracks {}
        foreach net [sd_nets $p $row] {
            if {[dict exists $track_columns $net]} { lappend tracks $net }
        }
        set gate_rows {}
        foreach net [gate_nets $p $row] {
            if {[dict exists $gate_centres $net]} { lappend gate_rows $net }
        }

        # x extents of tracks and straps; a net with a riser runs out to its side
        set via_half [expr {($rules::v1_width + 2 * $rules::m2_v1_enc) / 2.0}]
        set track_extent {}
        foreach net $tracks {
            set centres [lsort -real [dict get $track_columns $net]]
            set x0 [expr {[lindex $centres 0] - $via_half - $rules::m2_v1_endcap}]
            set x1 [expr {[lindex $centres end] + $via_half + $rules::m2_v1_endcap}]
            lassign [grow_to $x0 $x1 [expr {$rules::m2_area / $strap_w}]] x0 x1
            if {$full_tracks} {
                set x0 [expr {min($x0, $xmin)}]
                set x1 [expr {max($x1, $xmax)}]
            }
            dict set track_extent $net [list $x0 $x1]
        }
        set strap_end [expr {$cnt / 2.0 + $rules::m1_cnt_endcap}]
        set strap_extent {}
        foreach net $gate_rows {
            set centres [lsort -real [dict get $gate_centres $net]]
            set x0 [expr {[lindex $centres 0] - $strap_end}]
            set x1 [expr {[lindex $centres end] + $strap_end}]
            set length [expr {$rules::m1_area / $gate_strap_height}]
            dict set strap_extent $net [grow_to $x0 $x1 $length [expr {($xmin + $xmax) / 2.0}]]
        }
        set track_reach $track_extent
        set strap_reach $strap_extent
        dict for {net side} $sides {
            foreach name {track_reach strap_reach} {
                if {![dict exists [set $name] $net]} continue
                lassign [dict get [set $name] $net] x0 x1
                if {$side eq "left"} { set x0 -1e6 } else { set x1 1e6 }
                dict set $name $net [list $x0 $x1]
            }
        }

        # Metal2 track slots from the top of the strips down
        set strip_half [expr {$rules::v1_width / 2.0 + $rules::v1_m1_enc}]
        set strip_top [expr {$height - $rules::cnt_act_enc + $rules::m1_cnt_endcap}]
        set m1_inset [expr {$rules::cnt_act_enc - $rules::m1_cnt_endcap}]
        set track_space [expr {$strap_w > $rules::m2_wide ? $rules::m2_wide_space : $rules::m2_space}]
        set track_slot [track_slots $p $tracks $track_reach [expr {$track_space + $margin}]]
        set track_pitch [expr {$strap_w + $track_space}]
        set track_count [expr {[llength $tracks] ? [tcl::mathfunc::max {*}[dict values $track_slot]] + 1 : 0}]
        set first_top [expr {$strip_top - $rules::v1_m1_endcap}]
        set track_y {}
        foreach net $tracks {
            set top [expr {$first_top - [dict get $track_slot $net] * $track_pitch}]
            dict set track_y $net [list [expr {$top - $strap_w}] $top]
        }
        set below [expr {$first_top - $track_count * $track_pitch}]

        # A strip over a short pad runs on down to M1.d's area.
        set least_length [expr {ceil($rules::m1_area / (2 * $strip_half) / $draw::grid - 1e-6) * $draw::grid}]
        set strip_end [expr {min($rules::cnt_act_enc - $rules::m1_cnt_endcap, $strip_top - $least_length)}]
        set strip_bottom [expr {min($strip_end, $below + $track_space - $rules::v1_m1_endcap)}]

        # gate straps above, in slots, kept further from a dummy plate as long as M1.e's run
        set plate [expr {2 * ($cnt + $gate_space) + $l + 2 * $strip_half}]
        set strap_space [expr {[dict get $p dummies] eq "1" && $plate > $rules::m1_wide_run
                               ? $rules::m1_wide_space : $rules::m1_space}]
        set first_strap [expr {$strip_top + $strap_space + $margin}]
        set gate_row_pitch [expr {$gate_strap_height + $rules::m1_space + $margin}]
        set strap_slot [slots $gate_rows $strap_reach [expr {$rules::m1_space + $margin}]]

        # tap rail below, clear of the dummy gate contacts and of the strips
        set dummy_pc_top [expr {-$rules::cnt_gat_act - $margin}]
        set dummy_pad_bottom [expr {$dummy_pc_top - $cnt - $rules::cnt_gat_enc}]
        set rail_top [expr {min($dummy_pad_bottom - $rules::gat_act_space,
                                $strip_bottom - $rules::m1_wide_space + $m1_inset)}]

        # An edge dummy's gate contact sits below the strips, its Metal1 running down into the rail.
        set edge_pad_top [expr {min($strip_bottom, 0) - $rules::m1_space - $margin}]
        set edge_pc_top [expr {min($edge_pad_top - $rules::m1_cnt_endcap, -$rules::cnt_gat_act - $margin)}]
        set edge_pc_bottom [expr {$edge_pc_top - $cnt}]
        set edge_poly_bottom [expr {$edge_pc_bottom - $rules::cnt_gat_enc}]
        if {[dict get $p dummies] eq "edge"} {
            set rail_top [expr {min($rail_top, $edge_poly_bottom - $rules::gat_act_space)}]
        }
        set rail_bottom [expr {$rail_top - $tap_height}]

        set pad_half [expr {max(($cnt + 2 * $rules::cnt_gat_enc) / 2.0, $l / 2.0)}]
        # A w of an odd number of grid steps leaves the strip 2.5 nm off the middle of the pad.
        set narrow [narrow $p]
        set channel_bottom [draw::snap [expr {($height - $w) / 2.0}]]
        foreach island $island_x {
            lassign $island x0 x1 placed_columns placed_gates
            if {$narrow} {
                lappend shapes [draw::rect $diff $x0 $channel_bottom $x1 [expr {$channel_bottom + $w}]]
                foreach column $placed_columns {
                    set cx [lindex $column 1]
                    lappend shapes [draw::rect $diff [expr {$cx - $rules::cnt_act_enc}] 0 \
                                        [expr {$cx + $cnt + $rules::cnt_act_enc}] $height]
                }
            } else {
                lappend shapes [draw::rect $diff $x0 0 $x1 $w]
            }
            set dummy [expr {[lindex $placed_gates 0 0] eq ""}]

            foreach column $placed_columns {
                lassign $column net cx
                lappend shapes [draw::rect $diff_contact $cx $rules::cnt_act_enc \
                                    [expr {$cx + $cnt}] [expr {$height - $rules::cnt_act_enc}]]
                set mid [expr {$cx + $cnt / 2.0}]
                if {$dummy} continue
                if {$net eq $bulk} {
                    set bottom [expr {$rail_bottom + $m1_inset}]
                } elseif {[dict exists $track_y $net]} {
                    set bottom [expr {min($strip_end, [lindex [dict get $track_y $net] 0] - $rules::v1_m1_endcap)}]
                } else {
                    set bottom $strip_bottom
                }
                lappend shapes [draw::rect m1 [expr {$mid - $strip_half}] $bottom \
                                    [expr {$mid + $strip_half}] $strip_top]
            }

            foreach gate $placed_gates {
                lassign $gate device gx
                set centre [expr {$gx + $l / 2.0}]
                if {$dummy} {
                    lappend shapes {*}[bulk_gate $gx $l $height $pad_half $dummy_pc_top]
                    continue
                }
                if {$device eq "="} {
                    lappend shapes {*}[bulk_gate $gx $l $height $pad_half $edge_pc_top]
                    lappend shapes [draw::rect m1 [expr {$centre - $cnt / 2.0}] [expr {$rail_top - $m1_inset - 0.05}] \
                                        [expr {$centre + $cnt / 2.0}] [expr {$edge_pc_top + $rules::m1_cnt_endcap}]]
                    continue
                }
                set net [dict get $p devices $device g]
                set strap_bottom [expr {$first_strap + [dict get $strap_slot $net] * $gate_row_pitch}]
                set pc_bottom [expr {$strap_bottom + ($gate_strap_height - $cnt) / 2.0}]
                set pc_top [expr {$pc_bottom + $cnt}]
                lappend shapes [draw::rect poly $gx [expr {-$rules::gat_endcap}] [expr {$gx + $l}] \
                                    [expr {$pc_top + $rules::cnt_gat_enc}]]
                lappend shapes [draw::rect poly [expr {$centre - $pad_half}] [expr {$pc_bottom - $rules::cnt_gat_enc}] \
                                    [expr {$centre + $pad_half}] [expr {$pc_top + $rules::cnt_gat_enc}]]
                lappend shapes [draw::rect pc [expr {$centre - $cnt / 2.0}] $pc_bottom \
                                    [expr {$centre + $cnt / 2.0}] $pc_top]
            }

            # dummy: one Metal1 plate over its columns and gate contact, down to the rail
            if {$dummy} {
                set left [expr {[lindex $placed_columns 0 1] + $cnt / 2.0 - $strip_half}]
                set right [expr {[lindex $placed_columns end 1] + $cnt / 2.0 + $strip_half}]
                lappend shapes [draw::rect m1 $left [expr {$rail_bottom + $m1_inset}] $right $strip_top]
            }
        }

        # gate straps in Metal1
        set straps {}
        foreach net $gate_rows {
            lassign [dict get $strap_extent $net] x0 x1
            set y0 [expr {$first_strap + [dict get $strap_slot $net] * $gate_row_pitch}]
            set y1 [expr {$y0 + $gate_strap_height}]
            lappend shapes [draw::rect m1 $x0 $y0 $x1 $y1]
            dict set straps $net [list $x0 $y0 $x1 $y1]
        }

        # drain and source tracks in Metal2, one via stack per column
        set track_rects {}
        foreach net $tracks {
            lassign [dict get $track_y $net] y0 y1
            lassign [dict get $track_extent $net] x0 x1
            lappend shapes [draw::rect m2 $x0 $y0 $x1 $y1]
            foreach mid [lsort -real [dict get $track_columns $net]] {
                lappend shapes [draw::rect v1 [expr {$mid - $via_half}] $y0 [expr {$mid + $via_half}] $y1]
            }
            dict set track_rects $net [list $x0 $y0 $x1 $y1]
        }

        # tap rail
        lappend shapes [draw::rect $tap $xmin $rail_bottom $xmax $rail_top]
        lappend shapes [draw::rect $tap_contact [expr {$xmin + $rules::cnt_act_enc}] [expr {$rail_bottom + $rules::cnt_act_enc}] \
                            [expr {$xmax - $rules::cnt_act_enc}] [expr {$rail_top - $rules::cnt_act_enc}]]
        set rail [list [expr {$xmin + $m1_inset}] [expr {$rail_bottom + $m1_inset}] \
                      [expr {$xmax - $m1_inset}] [expr {$rail_top - $m1_inset}]]
        lappend shapes [draw::rect m1 {*}$rail]

        set well {}
        if {[dict get $p type] eq "pmos"} {
            set enclosure $rules::nw_pdiff_enc
            set well [list [expr {$xmin - $enclosure}] [expr {$rail_bottom - $enclosure}] \
                          [expr {$xmax + $enclosure}] [expr {$height + $enclosure}]]
        }
        return [dict create shapes $shapes straps $straps tracks $track_rects rail $rail well $well \
                    xmin $xmin xmax $xmax]
    }

    # dummy gate on the bulk net: the finger, and its contact below the diffusion with its top at pc_top
    proc bulk_gate {gx l height pad_half pc_top} {
        set cnt $rules::cnt_width
        set centre [expr {$gx + $l / 2.0}]
        set pad_bottom [expr {$pc_top - $cnt - $rules::cnt_gat_enc}]
        return [list [draw::rect poly $gx $pad_bottom [expr {$gx + $l}] [expr {$height + $rules::gat_endcap}]] \
                     [draw::rect poly [expr {$centre - $pad_half}] $pad_bottom \
                          [expr {$centre + $pad_half}] [expr {$pc_top + $rules::cnt_gat_enc}]] \
                     [draw::rect pc [expr {$centre - $cnt / 2.0}] [expr {$pc_top - $cnt}] \
                          [expr {$centre + $cnt / 2.0}] $pc_top]]
    }

    # A row upside down about the middle of its diffusion, so that it faces the row above
    proc turn_row {built height} {
        set turned {}
        foreach shape [dict get $built shapes] {
            if {[lindex $shape 0] eq "rect"} {
                lassign $shape kind layer x0 y0 x1 y1
                lappend turned [draw::rect $layer $x0 [expr {$height - $y1}] $x1 [expr {$height - $y0}]]
            } else {
                lassign $shape kind name layer x0 y0 x1 y1
                lappend turned [draw::pin $name $layer $x0 [expr {$height - $y1}] $x1 [expr {$height - $y0}]]
            }
        }
        dict set built shapes $turned
        foreach key {straps tracks} {
            set rects {}
            dict for {net rect} [dict get $built $key] {
                dict set rects $net [turn_rect $rect $height]
            }
            dict set built $key $rects
        }
        foreach key {rail well} {
            dict set built $key [turn_rect [dict get $built $key] $height]
        }
        return $built
    }

    proc turn_rect {rect height} {
        if {![llength $rect]} { return {} }
        lassign $rect x0 y0 x1 y1
        return [list $x0 [expr {$height - $y1}] $x1 [expr {$height - $y0}]]
    }

    proc shift_rect {rect dy} {
        if {![llength $rect]} { return {} }
        lassign $rect x0 y0 x1 y1
        return [list $x0 [expr {$y0 + $dy}] $x1 [expr {$y1 + $dy}]]
    }

    proc shift_rects {rects dy} {
        set moved {}
        dict for {net rect} $rects {
            dict set moved $net [shift_rect $rect $dy]
        }
        return $moved
    }

    # every shape and pin of the cell, in um, with the bottom of the first row's contact diffusion at y = 0
    proc layout {p} {
        variable row_gap
        variable jumper_width
        variable bulk_riser_width
        variable margin

        set sides [jumpers $p]
        set row_count [llength [split [dict get $p pattern] /]]
        set multirow [expr {$row_count > 1}]
        set facing [expr {[dict get $p rows] eq "facing"}]

        # rows stacked upwards, every row the same way up
        set rows {}
        set top 0
        for {set row 0} {$row < $row_count} {incr row} {
            set built [row_layout $p $row $sides [expr {$multirow && !$facing}]]
            if {$facing && $row % 2 == 0} {
                set built [turn_row $built [pad_height $p]]
            }
            if {$row > 0} {
                set bottom [lindex [draw::bbox [dict get $built shapes]] 1]
                set dy [expr {$top + $row_gap - $bottom}]
                dict set built shapes [draw::shift [dict get $built shapes] 0 $dy]
                foreach key {straps tracks} {
                    dict set built $key [shift_rects [dict get $built $key] $dy]
                }
                foreach key {rail well} {
                    dict set built $key [shift_rect [dict get $built $key] $dy]
                }
            }
            set top [lindex [draw::bbox [dict get $built shapes]] 3]
            lappend rows $built
        }

        set shapes {}
        foreach built $rows { lappend shapes {*}[dict get $built shapes] }
        lassign [draw::bbox $shapes] cell_x0 cell_y0 cell_x1 cell_y1

        # Metal2 risers beyond the ends, each with a via pad on every strap of its net
        set riser_x {}
        set clearance [expr {$rules::m2_wide_space + 0.06}]
        set via_cut_half [expr {$rules::v1_width / 2.0}]
        set via_half [expr {$via_cut_half + $rules::m2_v1_enc}]
        dict for {net side} $sides {
            if {$side eq "left"} {
                set x1 [expr {$cell_x0 - $clearance}]
                set x0 [expr {$x1 - $jumper_width}]
            } else {
                set x0 [expr {$cell_x1 + $clearance}]
                set x1 [expr {$x0 + $jumper_width}]
            }
            dict set riser_x $net [list $x0 $x1]
            set centre [expr {($x0 + $x1) / 2.0}]
            set ys {}
            foreach built $rows {
                if {[dict exists [dict get $built tracks] $net]} {
                    lassign [dict get $built tracks $net] t0 ty0 t1 ty1
                    if {$side eq "left"} { set t0 $x0 } else { set t1 $x1 }
                    lappend shapes [draw::rect m2 $t0 $ty0 $t1 $ty1]
                    lappend ys $ty0 $ty1
                }
                if {[dict exists [dict get $built straps] $net]} {
                    lassign [dict get $built straps $net] s0 sy0 s1 sy1
                    set middle [expr {($sy0 + $sy1) / 2.0}]
                    if {$side eq "left"} { set s0 $centre } else { set s1 $centre }
                    lappend shapes [draw::rect m1 $s0 $sy0 $s1 $sy1]
                    set pad_x [expr {$via_cut_half + $rules::v1_m1_endcap}]
                    set pad_y [expr {$via_cut_half + $rules::v1_m1_enc}]
                    lappend shapes [draw::rect m1 [expr {$centre - $pad_x}] [expr {$middle - $pad_y}] \
                                        [expr {$centre + $pad_x}] [expr {$middle + $pad_y}]]
                    lappend shapes [draw::rect v1 [expr {$centre - $via_half}] [expr {$middle - $via_half}] \
                                        [expr {$centre + $via_half}] [expr {$middle + $via_half}]]
                    set reach [expr {$via_cut_half + $rules::m2_v1_endcap}]
                    lappend ys [expr {$middle - $reach}] [expr {$middle + $reach}]
                }
            }
            lappend shapes [draw::rect m2 $x0 [tcl::mathfunc::min {*}$ys] $x1 [tcl::mathfunc::max {*}$ys]]
        }

        if {$multirow} {
            # bulk rails joined by Metal1 risers outside everything else
            set outer_x0 $cell_x0
            set outer_x1 $cell_x1
            dict for {net range} $riser_x {
                set outer_x0 [expr {min($outer_x0, [lindex $range 0])}]
                set outer_x1 [expr {max($outer_x1, [lindex $range 1])}]
            }
            set left1 [expr {$outer_x0 - $rules::m1_wide_space - 0.03}]
            set left0 [expr {$left1 - $bulk_riser_width}]
            set right0 [expr {$outer_x1 + $rules::m1_wide_space + 0.03}]
            set right1 [expr {$right0 + $bulk_riser_width}]
            set rail_ys {}
            foreach built $rows {
                lassign [dict get $built rail] r0 ry0 r1 ry1
                lappend shapes [draw::rect m1 $left0 $ry0 $right1 $ry1]
                lappend rail_ys $ry0 $ry1
            }
            set y0 [tcl::mathfunc::min {*}$rail_ys]
            set y1 [tcl::mathfunc::max {*}$rail_ys]
            lappend shapes [draw::rect m1 $left0 $y0 $left1 $y1]
            lappend shapes [draw::rect m1 $right0 $y0 $right1 $y1]

            # Metal3 risers for the drain and source nets that no Metal2 riser joins,
            # side by side about the middle of the rows
            set shared {}
            foreach net [sd_nets $p] {
                set count 0
                foreach built $rows {
                    if {[dict exists [dict get $built tracks] $net]} { incr count }
                }
                if {![dict exists $sides $net] && $count > 1} { lappend shared $net }
            }
            set pitch [expr {$rules::m3_width + $rules::m3_space + 2 * $margin}]
            set middle [expr {([dict get [lindex $rows 0] xmin] + [dict get [lindex $rows 0] xmax]) / 2.0}]
            set v2_half [expr {$rules::v2_width / 2.0 + $rules::v2_m2_enc}]
            # Facing rows keep a free pitch between risers, because there they are longest.
            if {$facing} {
                set pitch [expr {2 * $pitch}]
            }
            set index 0
            foreach net $shared {
                set centre [expr {$middle + ($index - ([llength $shared] - 1) / 2.0) * $pitch}]
                incr index
                set ys {}
                set row -1
                foreach built $rows {
                    incr row
                    if {![dict exists [dict get $built tracks] $net]} continue
                    lassign [dict get $built tracks $net] t0 ty0 t1 ty1
                    set ty [expr {($ty0 + $ty1) / 2.0}]

                    # a track too short for its riser runs on to it
                    set need0 [expr {$centre - $v2_half - $rules::v2_m2_endcap}]
                    set need1 [expr {$centre + $v2_half + $rules::v2_m2_endcap}]
                    if {$need0 < $t0 || $need1 > $t1} {
                        set track [list [expr {min($t0, $need0)}] $ty0 [expr {max($t1, $need1)}] $ty1]
                        lappend shapes [draw::rect m2 {*}$track]
                        lset rows $row [dict set built tracks $net $track]
                    }
                    lappend shapes [draw::rect v2 [expr {$centre - $v2_half}] [expr {$ty - $v2_half}] \
                                        [expr {$centre + $v2_half}] [expr {$ty + $v2_half}]]
                    set reach [expr {$rules::v2_width / 2.0 + $rules::m3_v2_endcap}]
                    lappend ys [expr {$ty - $reach}] [expr {$ty + $reach}]
                }
                set half [expr {$rules::m3_width / 2.0}]
                lappend shapes [draw::rect m3 [expr {$centre - $half}] [tcl::mathfunc::min {*}$ys] \
                                    [expr {$centre + $half}] [tcl::mathfunc::max {*}$ys]]
            }
        }

        # one n-well over every row
        if {[dict get $p type] eq "pmos"} {
            set wells {}
            foreach built $rows {
                lassign [dict get $built well] x0 y0 x1 y1
                lappend wells [list rect nwell $x0 $y0 $x1 $y1]
            }
            set shapes [linsert $shapes 0 [draw::rect nwell {*}[draw::bbox $wells]]]
        }

        # each pin on the first row that holds its net, on the track before the strap
        foreach net [ports $p] {
            if {$net eq [dict get $p bulk]} {
                lappend shapes [draw::pin $net m1 {*}[dict get [lindex $rows 0] rail]]
                continue
            }
            set pin {}
            foreach key {tracks straps} layer {m2 m1} {
                foreach built $rows {
                    if {[dict exists [dict get $built $key] $net]} {
                        set pin [draw::pin $net $layer {*}[dict get $built $key $net]]
                        break
                    }
                }
                if {[llength $pin]} break
            }
            lappend shapes $pin
        }
        return $shapes
    }

    proc netlist {cell p {source primitives/mosarray.tcl} {order {}}} {
        if {![llength $order]} { set order [ports $p] }
        if {[dict get $p type] eq "nmos"} { set model sg13_lv_nmos } else { set model sg13_lv_pmos }
        set size "w=[dict get $p w]u l=[dict get $p l]u"
        set bulk [dict get $p bulk]
        set lines [list "* $cell, written by $source from its parameters" \
                       ".subckt $cell [join $order " "]"]
        dict for {name device} [dict get $p devices] {
            for {set i 1} {$i <= [dict get $device nf]} {incr i} {
                lappend lines "X$name$i [dict get $device d] [dict get $device g] [dict get $device s] $bulk $model $size"
            }
        }
        set row_count [llength [split [dict get $p pattern] /]]
        for {set row 1} {$row <= $row_count} {incr row} {
            set suffix [expr {$row_count > 1 ? $row : ""}]
            switch -- [dict get $p dummies] {
                1 { set edges [list $bulk $bulk] }
                edge { set edges [edge_nets $p [expr {$row - 1}]] }
                default { continue }
            }
            foreach side {LEFT RIGHT} net $edges {
                lappend lines "XDUMMY$side$suffix $net $bulk $net $bulk $model $size"
            }
        }
        lappend lines ".ends"
        return "[join $lines \n]\n"
    }
}
