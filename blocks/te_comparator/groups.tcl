# Device groups of the TE comparator as primitive cases, from a dict of sizes (M8_w 0.75 ...)
#
#   tclsh blocks/te_comparator/groups.tcl [--sizes FILE] --write DIR    the case files
#   tclsh blocks/te_comparator/groups.tcl [--sizes FILE] --dummies       the edge dummies, one a line

namespace eval groups {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # cell -> the devices it draws, and the block net of each port that is not named after one
    variable table {
        diffpair_te_input    {M8-9 {DA BP DB BN GA INP GB INN S X B VSS}}
        crosspair_te_latch_p {M0-1 {DA OUTP DB OUTN GA DN GB DP S VDD B VDD}}
        crosspair_te_latch_n {M4-5 {DA DP DB DN GA OUTN GB OUTP S VSS B VSS}}
        mosarray_te_reset    {M6-7 {}}
        mosarray_te_switch   {M2-3 {}}
        mosarray_te_precharge {M12-13 {}}
        mosarray_te_tail     {M10-11 {}}
        mosarray_te_tail_quarter {{M10-11, one finger of four (the fault tail_quarter_width)} {}}
        mosarray_te_clk1_n   {{MD0 and MD2, the NMOS of the CLK1 generator} {}}
        mosarray_te_clk1_p   {{MD1 and MD3, the PMOS of the CLK1 generator} {}}
    }
}

proc groups::size {sizes name} {
    if {![dict exists $sizes $name]} {
        error "the sizes have no $name"
    }
    return [dict get $sizes $name]
}

# Devices drawn side by side in one array or pair must agree in width and length.
proc groups::same {sizes devices what} {
    foreach key {w l} {
        set values [lsort -real -unique [lmap device $devices {size $sizes ${device}_$key}]]
        if {[llength $values] > 1} {
            error "$what: [join $devices {, }] differ in $key ([join $values {, }]), and one array holds one width and length"
        }
    }
}

# An even finger count a device is drawn in common centroid, an odd one side by side.
proc groups::pattern {nf} {
    return [expr {$nf % 2 ? "AB" : "ABBA"}]
}

proc groups::pair {sizes first second what} {
    same $sizes [list $first $second] $what
    if {[size $sizes ${first}_nf] != [size $sizes ${second}_nf]} {
        error "$what: $first and $second differ in fingers"
    }
}

# name -> case dict of every group
#
# The pairs take island dummies, not the edge dummies that the pair generators draw by default. Both
# patterns give A and B the same row ends, so edge dummies would not improve their matching, and
# in the models they load X, OUT and D: on the schematic they cost 55 ps of delay at ss, 1.08 V,
# 125 C and 13 fJ at tt (doc/device_groups.md).
proc groups::cases {sizes} {
    set cases [dict create]
    foreach {name first second type} {crosspair_te_latch_p M0 M1 pmos crosspair_te_latch_n M4 M5 nmos} {
        pair $sizes $first $second $name
        set nf [size $sizes ${first}_nf]
        dict set cases $name [dict create generator crosspair type $type w [size $sizes ${first}_w] \
            l [size $sizes ${first}_l] nf $nf pattern [pattern $nf] wiring gates dummies 1]
    }

    # the input pair keeps its finger counts apart for the planted half width
    same $sizes {M8 M9} diffpair_te_input
    dict set cases diffpair_te_input [dict create generator diffpair type nmos w [size $sizes M8_w] \
        l [size $sizes M8_l] nfa [size $sizes M8_nf] nfb [size $sizes M9_nf] pattern ABBA/BAAB \
        dummies 1]

    foreach {name a b type bulk a_nets b_nets} {
        mosarray_te_reset M7 M6 nmos VSS {DP BP VSS} {DN BN VSS}
        mosarray_te_switch M2 M3 nmos VSS {OUTP CLK1 DP} {OUTN CLK1 DN}
        mosarray_te_precharge M12 M13 pmos VDD {BP CLK VDD} {BN CLK VDD}
    } {
        pair $sizes $a $b $name
        set nf [size $sizes ${a}_nf]
        set devices [dict create]
        foreach letter {A B} device [list $a $b] nets [list $a_nets $b_nets] {
            lassign $nets drain gate source
            dict set devices $letter [dict create nf [size $sizes ${device}_nf] d $drain g $gate s $source]
        }
        dict set cases $name [dict create generator mosarray type $type w [size $sizes ${a}_w] \
            l [size $sizes ${a}_l] devices $devices pattern [pattern $nf] dummies 1 bulk $bulk]
    }

    # The tail is one device of M10_nf fingers, whose quarter the planted fault keeps.
    set nf [size $sizes M10_nf]
    if {$nf % 4} {
        error "mosarray_te_tail: $nf fingers of M10-11 do not leave a quarter"
    }
    foreach name {mosarray_te_tail mosarray_te_tail_quarter} count [list $nf [expr {$nf / 4}]] {
        dict set cases $name [dict create generator mosarray type nmos w [size $sizes M10_w] \
            l [size $sizes M10_l] devices [dict create A [dict create nf $count d X g CLK s VSS]] \
            pattern A dummies 1 bulk VSS]
    }

    # CLK1 generator: CLK to CLKB through MD0-1, CLKB to CLK1 through MD2-3, one array a type
    foreach {name first second type bulk} {
        mosarray_te_clk1_n MD0 MD2 nmos VSS
        mosarray_te_clk1_p MD1 MD3 pmos VDD
    } {
        same $sizes [list $first $second] $name
        set devices [dict create \
            A [dict create nf [size $sizes ${first}_nf] d CLKB g CLK s $bulk] \
            B [dict create nf [size $sizes ${second}_nf] d CLK1 g CLKB s $bulk]]
        dict set cases $name [dict create generator mosarray type $type w [size $sizes ${first}_w] \
            l [size $sizes ${first}_l] devices $devices pattern AB dummies 1 bulk $bulk]
    }
    return $cases
}

# the generators, sourced once
proc groups::library {} {
    variable root
    if {[info commands ::mosarray::params] eq ""} {
        uplevel #0 [list source [file join $root primitives library.tcl]]
    }
}

# Every group through its generator's own checks: an error names the first that cannot be drawn.
proc groups::check {sizes} {
    library
    dict for {name params} [cases $sizes] {
        set generator [dict get $params generator]
        if {[catch {${generator}::params $params} message]} {
            error "$name: $message"
        }
    }
}

# block net of a port of a group's cell; a MOS array's ports are block nets already
proc groups::net {name port} {
    variable table
    set ports [lindex [dict get $table $name] 1]
    if {[dict exists $ports $port]} {
        return [dict get $ports $port]
    }
    return $port
}

# The edge dummies that the block schematic must carry: type, drain and source net, gate and
# bulk net, w and l, one list a dummy
proc groups::dummies {sizes} {
    library
    set found {}
    dict for {name params} [cases $sizes] {
        set generator [dict get $params generator]
        set p [${generator}::params $params]
        foreach line [split [${generator}::netlist $name $p] \n] {
            if {![string match XDUMMY* $line]} continue
            lassign $line instance drain gate source bulk model w l
            if {$drain eq $gate} continue
            lappend found [list [dict get $params type] [net $name $drain] [net $name $gate] \
                [string range $w 2 end-1] [string range $l 2 end-1] $name]
        }
    }
    return $found
}

# every variable that a sizes file sets in NAMESPACE, read in a safe interpreter
proc groups::read_namespace {path namespace} {
    if {![file readable $path]} {
        error "sizes file $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set reader [interp create -safe]
    try {
        if {[catch {$reader eval $text} message]} {
            error "$path: $message"
        }
        set values [dict create]
        foreach qualified [$reader eval [list info vars ::${namespace}::*]] {
            set name [namespace tail $qualified]
            if {![$reader eval [list info exists $qualified]]} {
                error "$path declares $name without a value"
            }
            dict set values $name [$reader eval [list set $qualified]]
        }
    } finally {
        interp delete $reader
    }
    return $values
}

proc groups::read_sizes {path} {
    set sizes [read_namespace $path te_comparator]
    if {![dict size $sizes]} {
        error "$path sets no te_comparator sizes"
    }
    return $sizes
}

proc groups::case_text {name params} {
    variable table
    set lines [list "# Generated by blocks/te_comparator/groups.tcl from sizes.tcl: do not edit" \
                   "# [lindex [dict get $table $name] 0] of the TE comparator"]
    dict for {key value} $params {
        if {$key eq "devices"} {
            lappend lines "devices \{"
            dict for {letter device} $value {
                lappend lines "    $letter [list $device]"
            }
            lappend lines "\}"
        } else {
            lappend lines "$key $value"
        }
    }
    return "[join $lines \n]\n"
}

proc groups::main {arguments} {
    variable root
    set sizes_path [file join $root blocks te_comparator sizes.tcl]
    set write ""
    set dummies 0
    while {[llength $arguments]} {
        set arguments [lassign $arguments key]
        switch -- $key {
            --sizes { set arguments [lassign $arguments sizes_path] }
            --write { set arguments [lassign $arguments write] }
            --dummies { set dummies 1 }
            default { error "unknown option $key" }
        }
    }
    if {$write eq "" && !$dummies} {
        error "usage: tclsh blocks/te_comparator/groups.tcl \[--sizes FILE\] --write DIR | --dummies"
    }
    set sizes [read_sizes $sizes_path]
    check $sizes
    if {$write ne ""} {
        dict for {name params} [cases $sizes] {
            set channel [open [file join $write $name.tcl] w]
            puts -nonewline $channel [case_text $name $params]
            close $channel
        }
    }
    if {$dummies} {
        foreach dummy [dummies $sizes] {
            puts $dummy
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {groups::main $argv} message]} {
        puts stderr "groups.tcl: $message"
        exit 1
    }
}
