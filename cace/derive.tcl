# CACE forms of the project's xschem files, written by make into build/cace:
#   tclsh cace/derive.tcl bench BENCH.sch OUT.sch [--cell CELL] [--mismatch] [--condition NAME]...
#   tclsh cace/derive.tcl schematic CELL.sch SIZES OUT.sch

namespace eval derive {}

proc derive::read_file {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc derive::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.tmp $path
}

proc derive::replace_once {text old new what} {
    set count [regsub -all -- $old $text $new text]
    if {$count != 1} {
        error "$what: found $count times, not once"
    }
    return $text
}

# Bench

# The models, supply and temperature come from the CACE conditions, and every figure line
# printed by the bench is also written as a row of the run's data file. The comparator symbol
# keeps its cell unless --cell names another one with the same pins.
proc derive::bench {path mismatch conditions {cell ""}} {
    set text [read_file $path]
    set where [file tail $path]

    set pattern {C \{blocks/([A-Za-z0-9_]+)/([A-Za-z0-9_]+)\.sym\}}
    set original ""
    regexp $pattern $text -> folder original
    set symbol [expr {$cell eq "" ? {C {\2.sym}} : "C {$cell.sym}"}]
    set text [replace_once $text $pattern $symbol "$where: the comparator symbol"]

    # With --cell, the bench must not name its own cell anywhere else, for example in its sizes.
    if {$cell ne "" && $original ne $cell && [string first $original $text] >= 0} {
        error "$where: $original is still named after its symbol is replaced by $cell"
    }

    set section [expr {$mismatch ? {mos_CACE\\{corner\\}_mismatch} : {mos_CACE\\{corner\\}}}]
    set text [replace_once $text {\.lib cornerMOSlv\.lib mos_tt\n} ".lib cornerMOSlv.lib $section\n" \
        "$where: the line .lib cornerMOSlv.lib mos_tt"]
    set supply [join {
        {.param vdd=CACE\\{vdd\\}}
        {.temp CACE\\{temperature\\}}
        {.option seed=CACE\\{iterations=1\\}}
        {.include CACE\\{DUT_path\\}}
    } \n]
    set text [replace_once $text {\.param vdd=[0-9.]+\n} "$supply\n" "$where: the line .param vdd"]

    foreach name $conditions {
        set pattern "(\\n\\.param \[^\\n\]*\\m$name)=(\[0-9.eE+-\]+)(\\s)"
        set text [replace_once $text $pattern "\\1=CACE\\\\{$name=\\2\\\\}\\3" \
            "$where: a plain .param value of $name"]
    }

    set lines [split $text \n]
    set prints [lsearch -all -regexp $lines {^\s*print\s}]
    if {[llength $prints] != 1} {
        error "$where: [llength $prints] print lines, and a CACE row needs exactly one"
    }
    set index [lindex $prints 0]
    set line [lindex $lines $index]
    regexp {^(\s*)print\s+(.*?)\s*$} $line -> indent names
    set columns [regexp -all -inline {\S+} $names]
    foreach name $columns {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            error "$where: the print line holds $name, which is not a plain vector name"
        }
    }
    # CACE reads SI values and scales them to each row's unit, so the unit in a figure's name
    # is taken off here.
    set rows [list $line]
    set values {}
    foreach name $columns {
        set scale [si_scale $name]
        if {$scale eq ""} {
            lappend values "\$&$name"
        } else {
            lappend rows "${indent}let cace_$name = $name*$scale"
            lappend values "\$&cace_$name"
        }
    }
    lappend rows "${indent}echo [join $values " "] >> CACE\\{simpath\\}/CACE\\{filename\\}_CACE\\{N\\}.data"
    set lines [lreplace $lines $index $index {*}$rows]
    return [list [join $lines \n] $columns]
}

# The unit of a figure is the end of its name. CACE has no unit of energy, so a figure in fJ
# stays in fJ, as does a name without a unit.
proc derive::si_scale {name} {
    set scales {_ps 1e-12 _mv 1e-3 _ua 1e-6 _v "" _fj ""}
    foreach {suffix scale} $scales {
        if {[string match *$suffix $name]} {
            return $scale
        }
    }
    return ""
}

# Schematic

# CACE netlists the cell through the kit's xschemrc alone, so every size is written out.
proc derive::schematic {path sizes} {
    set text [read_file $path]
    set reader [interp create -safe]
    try {
        if {[catch {$reader eval [read_file $sizes]} message]} {
            error "$sizes: $message"
        }
        set out ""
        set start 0
        while {[regexp -indices -start $start {"tcleval\(([^"]*)\)"} $text whole inner]} {
            lassign $whole first last
            append out [string range $text $start [expr {$first - 1}]]
            set expression [string range $text {*}$inner]
            if {[catch {$reader eval [list subst $expression]} value]} {
                error "[file tail $path]: tcleval($expression): $value"
            }
            append out $value
            set start [expr {$last + 1}]
        }
        append out [string range $text $start end]
    } finally {
        interp delete $reader
    }
    if {[string first tcleval $out] >= 0} {
        error "[file tail $path]: a tcleval is left that is not a quoted attribute"
    }
    return $out
}

proc derive::main {arguments} {
    set mode [lindex $arguments 0]
    switch -- $mode {
        bench {
            set rest [lrange $arguments 1 end]
            set mismatch 0
            set conditions {}
            set cell ""
            set files {}
            while {[llength $rest]} {
                set rest [lassign $rest word]
                switch -- $word {
                    --mismatch { set mismatch 1 }
                    --cell {
                        if {![llength $rest]} {
                            error "--cell needs a name"
                        }
                        set rest [lassign $rest cell]
                        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
                            error "--cell $cell is not a plain cell name"
                        }
                    }
                    --condition {
                        if {![llength $rest]} {
                            error "--condition needs a name"
                        }
                        set rest [lassign $rest name]
                        lappend conditions $name
                    }
                    default { lappend files $word }
                }
            }
            if {[llength $files] != 2} {
                error "usage: tclsh cace/derive.tcl bench BENCH.sch OUT.sch \[--cell CELL\] \[--mismatch\] \[--condition NAME\]..."
            }
            lassign $files bench out
            lassign [bench $bench $mismatch $conditions $cell] text columns
            write_file $out $text
            write_file [file rootname $out].columns "[join $columns " "]\n"
        }
        schematic {
            if {[llength $arguments] != 4} {
                error "usage: tclsh cace/derive.tcl schematic CELL.sch SIZES OUT.sch"
            }
            lassign $arguments -> cell sizes out
            write_file $out [schematic $cell $sizes]
        }
        default {
            error "usage: tclsh cace/derive.tcl bench|schematic ..."
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {derive::main $argv} message]} {
        puts stderr "derive.tcl: $message"
        exit 1
    }
}
