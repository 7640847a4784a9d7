# Guard ring: a closed tap ring in diffusion and Metal1 around a box, p+ in the substrate or n+ in its own n-well

namespace eval guardring {
    variable defaults {kind ptap width 0.40 space 0.50 net B}
    variable ring_kind {nmos ptap pmos nwell}

    proc params {user} {
        variable defaults
        set p [dict merge $defaults $user]
        foreach key [dict keys $p] {
            if {$key ni {generator kind width space net inner}} {
                error "guardring: unknown parameter $key"
            }
        }
        if {[dict get $p kind] ni {ptap nwell}} {
            error "guardring: kind must be ptap or nwell, not [dict get $p kind]"
        }
        set minimum [expr {$rules::cnt_width + 2 * $rules::cnt_act_enc}]
        if {[dict get $p width] < $minimum - 1e-9} {
            error "guardring: width below $minimum um leaves no room for a contact"
        }
        if {[dict get $p space] <= 0} {
            error "guardring: space must be positive"
        }
        foreach key {width space} {
            set value [dict get $p $key]
            if {abs($value - [draw::snap $value]) > 1e-9} {
                error "guardring: $key = $value is not on the 5 nm grid"
            }
        }
        return $p
    }

    # Contacts are four separate rectangles, because Magic cuts a ring-shaped contact
    # area tile by tile and can place cuts closer than Cnt.b at the tile seams.
    proc layout {p box} {
        lassign $box bx0 by0 bx1 by1
        set space [dict get $p space]
        set width [dict get $p width]
        set ix0 [expr {$bx0 - $space}]; set iy0 [expr {$by0 - $space}]
        set ix1 [expr {$bx1 + $space}]; set iy1 [expr {$by1 + $space}]
        set ox0 [expr {$ix0 - $width}]; set oy0 [expr {$iy0 - $width}]
        set ox1 [expr {$ix1 + $width}]; set oy1 [expr {$iy1 + $width}]
        if {[dict get $p kind] eq "ptap"} {
            lassign {ptap psc} tap contact
        } else {
            lassign {nsd nsc} tap contact
        }
        set enc $rules::cnt_act_enc
        set m1 [expr {$enc - $rules::m1_cnt_endcap}]
        set shapes {}

        if {[dict get $p kind] eq "nwell"} {
            set grow $rules::nw_ntap_enc
            lappend shapes [draw::rect nwell [expr {$ox0 - $grow}] [expr {$oy0 - $grow}] \
                                [expr {$ox1 + $grow}] [expr {$oy1 + $grow}]]
        }

        # diffusion
        lappend shapes [draw::rect $tap $ox0 $oy0 $ox1 $iy0]
        lappend shapes [draw::rect $tap $ox0 $iy1 $ox1 $oy1]
        lappend shapes [draw::rect $tap $ox0 $iy0 $ix0 $iy1]
        lappend shapes [draw::rect $tap $ix1 $iy0 $ox1 $iy1]

        # contacts
        set side_gap [expr {$rules::cnt_space - $enc}]
        lappend shapes [draw::rect $contact [expr {$ox0 + $enc}] [expr {$oy0 + $enc}] [expr {$ox1 - $enc}] [expr {$iy0 - $enc}]]
        lappend shapes [draw::rect $contact [expr {$ox0 + $enc}] [expr {$iy1 + $enc}] [expr {$ox1 - $enc}] [expr {$oy1 - $enc}]]
        lappend shapes [draw::rect $contact [expr {$ox0 + $enc}] [expr {$iy0 + $side_gap}] [expr {$ix0 - $enc}] [expr {$iy1 - $side_gap}]]
        lappend shapes [draw::rect $contact [expr {$ix1 + $enc}] [expr {$iy0 + $side_gap}] [expr {$ox1 - $enc}] [expr {$iy1 - $side_gap}]]

        # Metal1 loop
        lappend shapes [draw::rect m1 [expr {$ox0 + $m1}] [expr {$oy0 + $m1}] [expr {$ox1 - $m1}] [expr {$iy0 - $m1}]]
        lappend shapes [draw::rect m1 [expr {$ox0 + $m1}] [expr {$iy1 + $m1}] [expr {$ox1 - $m1}] [expr {$oy1 - $m1}]]
        lappend shapes [draw::rect m1 [expr {$ox0 + $m1}] [expr {$oy0 + $m1}] [expr {$ix0 - $m1}] [expr {$oy1 - $m1}]]
        lappend shapes [draw::rect m1 [expr {$ix1 + $m1}] [expr {$oy0 + $m1}] [expr {$ox1 - $m1}] [expr {$oy1 - $m1}]]

        lappend shapes [draw::pin [dict get $p net] m1 [expr {$ox0 + $m1}] [expr {$oy0 + $m1}] [expr {$ox1 - $m1}] [expr {$iy0 - $m1}]]
        return $shapes
    }

    # Builds the ring case in the open Magic cell around the inner case, whose cell must
    # already be built in a sibling folder named after it. The inner cell is placed at its
    # own origin, and its pins are repeated on the same metal in the top cell, where sign-off
    # looks for every port.
    proc build {cell user inner_user inner} {
        variable ring_kind
        set p [params $user]
        set generator [library::generator $inner_user]
        if {$generator eq "guardring"} {
            error "guardring: cannot enclose another ring ($inner)"
        }
        set inner_p [${generator}::params $inner_user]
        set type [dict get $inner_p type]
        if {[dict get $ring_kind $type] ne [dict get $p kind]} {
            error "guardring: a [dict get $p kind] ring does not belong around $type"
        }
        set inner_shapes [${generator}::layout $inner_p]
        set inner_ports [${generator}::ports $inner_p]

        # inner cell
        addpath [file join [file dirname [pwd]] $inner]
        box 0 0 0 0
        getcell $inner child 0 0 parent 0 0

        # ring and ports
        set shapes [layout $p [draw::bbox $inner_shapes]]
        set pins {}
        foreach shape $inner_shapes {
            if {[lindex $shape 0] ne "pin"} continue
            lassign $shape kind name layer x0 y0 x1 y1
            lappend shapes [draw::rect $layer $x0 $y0 $x1 $y1]
            lappend pins $shape
        }
        set ports $inner_ports
        foreach shape $shapes {
            if {[lindex $shape 0] eq "pin" && [lindex $shape 1] ni $ports} {
                lappend pins $shape
                lappend ports [lindex $shape 1]
            }
        }
        draw::paint_shapes $shapes
        draw::label_pins $pins [concat $inner_shapes $shapes]
        return [netlist $cell $ports $inner $inner_ports]
    }

    # The ring has no devices: the cell is the enclosed cell with the ring net tied to its bulk.
    proc netlist {cell ports inner inner_ports} {
        set lines [list "* $cell, written by primitives/guardring.tcl from its parameters" \
                       ".subckt $cell [join $ports " "]" \
                       "X0 [join $inner_ports " "] $inner" \
                       ".ends"]
        return "[join $lines \n]\n"
    }
}
