# Bench decks of the pair and mirror primitives on stdout: tclsh benches/primitives.tcl BENCH CASE.tcl ...
#
# Every case is biased from a kit device of its own finger size at Vgs = Vth + 0.2 V, with its
# source on the bulk rail and its drain at VDD/2. Vth is the model's own, read from a first
# operating point, so the current follows the corner.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root primitives library.tcl]

set models {nmos sg13_lv_nmos pmos sg13_lv_pmos}
set overdrive 0.2

# reference device: lines, its gate source and drain source
proc reference {name type w l nf} {
    global models
    set model [dict get $models $type]
    set width [format %g [expr {$nf * $w}]]
    if {$type eq "nmos"} {
        set rail 0
        set gate_level 0.5
    } else {
        set rail ${name}_vdd
        set gate_level {{vdd - 0.5}}
    }
    set lines [list \
        "V${name}_ref_g ${name}_ref_g 0 $gate_level" \
        "V${name}_ref_d ${name}_ref_d 0 {vdd / 2}" \
        "X${name}_ref ${name}_ref_d ${name}_ref_g $rail $rail $model w=${width}u l=${l}u ng=$nf"]
    return $lines
}

# control lines that set the reference gate for the overdrive and leave its current in NAME_id
proc reference_bias {name type} {
    global models overdrive
    set device "@n.x${name}_ref.n[dict get $models $type]\[vth\]"
    if {$type eq "nmos"} {
        set gate "abs($device) + $overdrive"
    } else {
        set gate "v(${name}_vdd) - abs($device) - $overdrive"
    }
    return [list "let ${name}_gate = $gate" "alter v${name}_ref_g dc = ${name}_gate"]
}

# Vectors live in the plot of one analysis, so values kept across analyses go into variables.
proc reference_current {name} {
    return [list "let ${name}_id = abs(i(v${name}_ref_d))" "set ${name}_id = \$&${name}_id"]
}

proc load_case {path generator} {
    set params [read_case $path]
    if {[dict get $params generator] ne $generator} {
        error "case $path is not a $generator case"
    }
    return [${generator}::params $params]
}

# Differential pair: equal resistive loads, ideal tail of twice the reference current, input
# common mode 0.3 V from the rail of the loads. One differential input is swept for every case,
# and the offset is V(GA) - V(GB) where both drains cross. A feedback loop that held the drains
# equal in one operating point was dropped, because at sf and fs, 1.08 V and -40 C ngspice
# settled it only through its transient fallback, at the loop's limit.
proc diffpair_case {name p} {
    set type [dict get $p type]
    set lines [list "* $name: $type pair, [dict get $p nfa] and [dict get $p nfb] fingers of [dict get $p w]/[dict get $p l] um" \
                   "V${name}_vdd ${name}_vdd 0 {vdd}"]
    lappend lines {*}[reference $name $type [dict get $p w] [dict get $p l] [dict get $p nfa]]
    if {$type eq "nmos"} {
        lappend lines "R${name}_la ${name}_vdd ${name}_da 6k" \
                      "R${name}_lb ${name}_vdd ${name}_db 6k" \
                      "I${name}_tail ${name}_s 0 100u" \
                      "V${name}_cm ${name}_cm 0 {vdd - 0.3}" \
                      "X$name ${name}_da ${name}_db ${name}_ga ${name}_gb ${name}_s 0 $name"
    } else {
        lappend lines "R${name}_la ${name}_da 0 6k" \
                      "R${name}_lb ${name}_db 0 6k" \
                      "I${name}_tail ${name}_vdd ${name}_s 100u" \
                      "V${name}_cm ${name}_cm 0 0.3" \
                      "X$name ${name}_da ${name}_db ${name}_ga ${name}_gb ${name}_s ${name}_vdd $name"
    }
    lappend lines "E${name}_ga ${name}_ga ${name}_cm vid 0 0.5" \
                  "E${name}_gb ${name}_gb ${name}_cm vid 0 -0.5" \
                  "B${name}_diff ${name}_diff 0 V = v(${name}_da) - v(${name}_db)"
    set setup [reference_bias $name $type]
    set bias [concat [reference_current $name] \
                  [list "alter i${name}_tail dc = 2 * \$${name}_id" \
                        "alter r${name}_la = 0.3 / \$${name}_id" \
                        "alter r${name}_lb = 0.3 / \$${name}_id"]]
    lappend lines {*}[drain_copies $name $type]
    set figure [list "meas dc ${name}_balance when v(${name}_diff) = 0" \
                     "let offset_uv = 1e6 * ${name}_balance" "print offset_uv" \
                     "let drain_cap_da_ff = \$${name}_cda" "print drain_cap_da_ff" \
                     "let drain_cap_db_ff = \$${name}_cdb" "print drain_cap_db_ff" \
                     "let drain_cap_mismatch_pct = 100 * (\$${name}_cda / \$${name}_cdb - 1)" \
                     "print drain_cap_mismatch_pct"]
    return [list $lines $setup $bias {} $figure]
}

# Two more copies of the pair for the drain capacitances, each terminal held at the first copy's
# bias by a controlled source, and 1 V of AC on DA in one copy and on DB in the other. The
# capacitance is read from the imaginary part of the source current at 1 GHz.
proc drain_copies {name type} {
    set bulk [expr {$type eq "nmos" ? 0 : "${name}_vdd"}]
    set lines {}
    foreach copy {a b} {
        set nodes {}
        foreach pin {da db ga gb s} {
            set node ${name}_${copy}_$pin
            lappend nodes $node
            set held ${name}_${copy}_${pin}_held
            lappend lines "E${name}_${copy}_$pin $held 0 ${name}_$pin 0 1"
            set ac [expr {$pin eq "d$copy" ? "ac 1" : ""}]
            lappend lines [string trimright "V${name}_${copy}_$pin $node $held dc 0 $ac"]
        }
        lappend lines "X${name}_$copy [join $nodes " "] $bulk $name"
    }
    return $lines
}

proc drain_capacitance {name} {
    set lines {}
    foreach copy {a b} {
        lappend lines "let ${name}_cd$copy = -1e15 * imag(i(v${name}_${copy}_d$copy)) / (2 * pi * 1e9)" \
                      "set ${name}_cd$copy = \$&${name}_cd$copy"
    }
    return $lines
}

# Cross-coupled pair: both drains held at the rail that the pair pulls away from, 20 fF on each,
# then released as the tail of twice the reference current starts. A bisection of 24 steps over
# +-10 mV finds the drain difference at release that leaves the decision at even odds.
proc crosspair_case {name p} {
    set type [dict get $p type]
    set lines [list "* $name: $type cross-coupled pair ([dict get $p wiring]), [dict get $p nf] fingers of [dict get $p w]/[dict get $p l] um" \
                   "V${name}_vdd ${name}_vdd 0 {vdd}"]
    lappend lines {*}[reference $name $type [dict get $p w] [dict get $p l] [dict get $p nf]]
    if {[dict get $p wiring] eq "latch"} {
        set pins "${name}_da ${name}_db ${name}_s"
    } else {
        set pins "${name}_da ${name}_db ${name}_db ${name}_da ${name}_s"
    }
    if {$type eq "nmos"} {
        set start "v(${name}_vdd)"
        lappend lines "X$name $pins 0 $name" \
                      "B${name}_tail ${name}_s 0 I = v(${name}_iset) * v(release)"
    } else {
        set start 0
        lappend lines "X$name $pins ${name}_vdd $name" \
                      "B${name}_tail ${name}_vdd ${name}_s I = v(${name}_iset) * v(release)"
    }
    lappend lines "V${name}_iset ${name}_iset 0 100u" \
                  "V${name}_dv ${name}_dv 0 0" \
                  "B${name}_pa ${name}_pa 0 V = $start + v(${name}_dv) / 2" \
                  "B${name}_pb ${name}_pb 0 V = $start - v(${name}_dv) / 2" \
                  "S${name}_a ${name}_pa ${name}_da hold 0 hold_switch" \
                  "S${name}_b ${name}_pb ${name}_db hold 0 hold_switch" \
                  "C${name}_a ${name}_da 0 20f" \
                  "C${name}_b ${name}_db 0 20f"
    set setup [reference_bias $name $type]
    set bias [concat [reference_current $name] [list "alter v${name}_iset dc = 2 * \$${name}_id"]]
    set search [list "set ${name}_low = -0.01" "set ${name}_high = 0.01"]
    set step [list "let ${name}_mid = (\$${name}_low + \$${name}_high) / 2" \
                  "set ${name}_mid = \$&${name}_mid" \
                  "alter v${name}_dv dc = \$${name}_mid"]
    set judge [list "let ${name}_end = v(${name}_da)\[last\] - v(${name}_db)\[last\]" \
                   "if ${name}_end > 0" \
                   "  set ${name}_high = \$${name}_mid" \
                   "else" \
                   "  set ${name}_low = \$${name}_mid" \
                   "end"]
    set figure [list "let offset_uv = 1e6 * (\$${name}_low + \$${name}_high) / 2" "print offset_uv"]
    return [list $lines $setup $bias [list $search $step $judge] $figure]
}

# Current mirror: the reference current into DREF, DOUT held at V(DREF) by an ideal follower
proc mirror_case {name p} {
    set type [dict get $p type]
    set ratio [dict get $p ratio]
    set lines [list "* $name: $type mirror 1:$ratio, [dict get $p nf] reference fingers of [dict get $p w]/[dict get $p l] um" \
                   "V${name}_vdd ${name}_vdd 0 {vdd}"]
    lappend lines {*}[reference $name $type [dict get $p w] [dict get $p l] [dict get $p nf]]
    if {$type eq "nmos"} {
        lappend lines "I${name}_ref ${name}_vdd ${name}_dref 10u" \
                      "X$name ${name}_dref ${name}_dout 0 0 $name"
    } else {
        lappend lines "I${name}_ref ${name}_dref 0 10u" \
                      "X$name ${name}_dref ${name}_dout ${name}_vdd ${name}_vdd $name"
    }
    # the ammeter reads the output current positive for both types
    lappend lines "E${name}_hold ${name}_held 0 ${name}_dref 0 1"
    if {$type eq "nmos"} {
        lappend lines "V${name}_out ${name}_held ${name}_dout 0"
    } else {
        lappend lines "V${name}_out ${name}_dout ${name}_held 0"
    }
    set setup [reference_bias $name $type]
    set bias [concat [reference_current $name] [list "alter i${name}_ref dc = \$${name}_id"]]
    set figure [list "let ratio_err_pct = 100 * (i(v${name}_out) / ($ratio * \$${name}_id) - 1)" \
                     "print ratio_err_pct"]
    return [list $lines $setup $bias {} $figure]
}

set benches {diffpair diffpair crosspair crosspair mirror mirror}
if {[llength $argv] < 2 || ![dict exists $benches [lindex $argv 0]]} {
    puts stderr "usage: tclsh benches/primitives.tcl diffpair|crosspair|mirror CASE.tcl ..."
    exit 1
}
set bench [lindex $argv 0]

set circuits {}
set setups {}
set biases {}
set searches {}
set steps {}
set judges {}
set figures {}
foreach path [lrange $argv 1 end] {
    set name [file rootname [file tail $path]]
    if {[catch {${bench}_case $name [load_case $path [dict get $benches $bench]]} result]} {
        puts stderr "$bench bench: $path: $result"
        exit 1
    }
    lassign $result circuit setup bias search figure
    lappend circuits [join $circuit \n]
    lappend setups {*}$setup
    lappend biases {*}$bias
    if {[llength $search]} {
        lassign $search start step judge
        lappend searches {*}$start
        lappend steps {*}$step
        lappend judges {*}$judge
    }
    lappend figures {*}$figure
}

puts "* $bench bench, generated by benches/primitives.tcl from [join [lrange $argv 1 end] " "]"
puts ""
puts [join $circuits \n\n]
if {$bench eq "diffpair"} {
    puts ""
    puts "* differential input of every pair"
    puts "Vvid vid 0 0"
}
if {$bench eq "crosspair"} {
    puts ""
    puts "* drains held until 50 ps, tail on from 50 ps to 60 ps"
    puts "Vhold hold 0 pwl(0 1 50p 1 51p 0)"
    puts "Vrelease release 0 pwl(0 0 50p 0 60p 1)"
    puts ".model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12"
}
puts ""
puts ".control"
puts "op"
puts [join $setups \n]
puts "op"
puts [join $biases \n]
if {[llength $steps]} {
    puts [join $searches \n]
    puts "repeat 24"
    puts [join $steps \n]
    puts "tran 1p 2n"
    puts "let last = length(time) - 1"
    puts [join $judges \n]
    puts "end"
} elseif {$bench eq "diffpair"} {
    puts "ac lin 1 1e9 1e9"
    foreach path [lrange $argv 1 end] {
        puts [join [drain_capacitance [file rootname [file tail $path]]] \n]
    }
    puts "dc vvid -0.02 0.02 0.0001"
} else {
    puts "op"
}
puts [join $figures \n]
puts ".endc"
puts ""
puts ".end"
