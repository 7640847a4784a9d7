# Rows of the sizing study, their worst figures and margins

namespace eval size {
    variable short_run {tt_1v20_27 ss_1v08_m40 ss_1v08_125 ff_1v32_m40 ff_1v32_125 ff_1v08_125}

    # Each row: figure, kind (max, min, sigma, 3sigma), limit ("" where the specification has
    # none), the study's target, corners, unit, and whether it decides a candidate.
    # Energy has a 150 fJ limit after layout, so the schematic aims at 140 fJ.
    # Delay and sign are also judged at the cold corners of the CLK1 window, where a late CLK1
    # would leave no B difference to decide on. b_diff is printed beside the window: it is small
    # when CLK1 comes early, before B has moved, which is not a failure, so it decides nothing.
    variable te_rows {
        delay {figure transient.delay_ps kind max limit 350 target 315 unit ps binding 1
            corners {ss_1v08_m40 ss_1v08_125 fs_1v08_m40 tt_1v08_m40 sf_1v08_m40 fs_1v32_m40 ff_1v32_m40}}
        energy {figure transient.energy_fj kind max limit 150 target 140 unit fJ binding 1
            corners {tt_1v20_27}}
        sign {figure transient.sign_ratio kind min limit 0.5 target 0.6 unit "" binding 1
            corners {ss_1v08_125 ss_1v08_m40 tt_1v20_27 fs_1v08_m40 tt_1v08_m40 sf_1v08_m40 fs_1v32_m40 ff_1v32_m40}}
        t_window {figure transient.t_window_ps kind min limit 0 strict 1 target 20 unit ps binding 1
            corners {fs_1v08_m40 tt_1v08_m40 sf_1v08_m40 fs_1v32_m40 ss_1v08_m40 ff_1v32_m40}}
        b_diff {figure transient.b_diff_mv kind min limit "" target "" unit mV binding 0
            corners {fs_1v08_m40 tt_1v08_m40 sf_1v08_m40 fs_1v32_m40 ss_1v08_m40 ff_1v32_m40}}
        offset_sigma {figure offset.offset_mv kind sigma limit 8 target 7 unit mV binding 1
            corners {tt_1v20_27 fs_1v08_m40 ff_1v32_m40 ss_1v08_125}}
        offset_3sigma {figure offset.offset_mv kind 3sigma limit 24 target 24 unit mV binding 1
            corners {tt_1v20_27 fs_1v08_m40 ff_1v32_m40 ss_1v08_125}}
        leakage {figure leakage.idd_ua kind max limit 1 target 0.5 unit uA binding 1
            corners {ff_1v32_125 ff_1v08_125}}
        kickback {figure kickback.kickback_mv kind max limit 10 target 10 unit mV binding 0
            corners {ff_1v32_m40 ff_1v32_125}}
    }
    variable rows $te_rows

    # The double-tail reference is sized to the TE comparator's offset sigma at tt within 10 %, and
    # for the lowest delay at no more energy than the TE comparator draws. Those two targets are
    # measured on the committed TE sizes in the same run (reference_rows), and the delay row is
    # the objective among the candidates that meet every binding row.
    variable dt_rows {
        delay {figure transient.delay_ps kind max limit 350 target "" unit ps binding 0 objective 1
            corners {tt_1v20_27 ss_1v08_m40 ss_1v08_125 ff_1v32_m40 ff_1v32_125 ff_1v08_125}}
        energy {figure transient.energy_fj kind max limit 150 target reference unit fJ binding 1
            corners {tt_1v20_27}}
        sign {figure transient.sign_ratio kind min limit 0.5 target 0.6 unit "" binding 1
            corners {tt_1v20_27 ss_1v08_m40 ss_1v08_125 ff_1v32_m40 ff_1v32_125 ff_1v08_125}}
        offset_sigma {figure offset.offset_mv kind sigma limit 8 target reference floor reference
            unit mV binding 1 corners {tt_1v20_27}}
        offset_3sigma {figure offset.offset_mv kind 3sigma limit 24 target 24 unit mV binding 1
            corners {tt_1v20_27}}
        leakage {figure leakage.idd_ua kind max limit 1 target "" unit uA binding 0
            corners {ff_1v32_125 ff_1v08_125}}
        kickback {figure kickback.kickback_mv kind max limit 10 target "" unit mV binding 0
            corners {ff_1v32_m40}}
    }

    # Rows of the TE comparator run for the reference, and how each sets a double-tail target:
    # the TE figure times the factor, for the named field of the named row
    variable reference_rows {energy offset_sigma}
    variable reference_targets {
        energy {target 1.0}
        offset_sigma {target 1.1 floor 0.9}
    }
}

proc size::row_field {row key {default ""}} {
    if {[dict exists $row $key]} {
        return [dict get $row $key]
    }
    return $default
}

proc size::row_bench {row} {
    return [lindex [split [dict get $row figure] .] 0]
}

proc size::row_name {row} {
    return [lindex [split [dict get $row figure] .] 1]
}

proc size::statistic {kind values} {
    set count [llength $values]
    if {$count < 2} {
        error "a $kind needs at least two samples, got $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    return [list $mean $sigma]
}

proc size::crossing {record} {
    set text [dict get $record corner]
    if {[dict get $record seed] ne ""} {
        append text ", seed [dict get $record seed]"
    }
    if {[dict get $record vcm] ne ""} {
        append text ", Vcm [dict get $record vcm] V"
    } elseif {[dict get $record analysis] > 0} {
        append text ", analysis [dict get $record analysis]"
    }
    if {[dict get $record occurrence] > 1} {
        append text ", value [dict get $record occurrence]"
    }
    return $text
}

# Worst figure of one row over the records of one candidate. A record is a dict of bench, corner,
# seed, vcm, analysis, occurrence, name, value and run. Every corner of the row must have a
# record; the caller restricts corners beforehand.
proc size::judge_row {row records} {
    set bench [row_bench $row]
    set name [row_name $row]
    set kind [dict get $row kind]
    set by_corner [dict create]
    foreach record $records {
        if {[dict get $record bench] ne $bench || [dict get $record name] ne $name} {
            continue
        }
        if {[dict get $record corner] ni [dict get $row corners]} {
            continue
        }
        if {![is_number [dict get $record value]]} {
            error "[dict get $row figure] at [crossing $record] is not a number: [dict get $record value]"
        }
        dict lappend by_corner [dict get $record corner] $record
    }
    foreach corner [dict get $row corners] {
        if {![dict exists $by_corner $corner]} {
            error "no [dict get $row figure] at $corner"
        }
    }

    set worst ""
    foreach corner [dict get $row corners] {
        set list [dict get $by_corner $corner]
        switch -- $kind {
            max - min {
                foreach record $list {
                    set value [dict get $record value]
                    if {$worst eq "" || ($kind eq "max" && $value > $worst)
                        || ($kind eq "min" && $value < $worst)} {
                        set worst $value
                        set where [crossing $record]
                        set run [dict get $record run]
                    }
                }
            }
            sigma - 3sigma {
                set values {}
                set seeds {}
                foreach record $list {
                    if {[dict get $record seed] in $seeds} {
                        error "[dict get $row figure] at $corner has more than one value for seed [dict get $record seed]"
                    }
                    lappend seeds [dict get $record seed]
                    lappend values [dict get $record value]
                }
                lassign [statistic $kind $values] mean sigma
                if {$kind eq "sigma"} {
                    set value $sigma
                    set detail "$corner, [llength $values] samples"
                } else {
                    set low [expr {$mean - 3 * $sigma}]
                    set high [expr {$mean + 3 * $sigma}]
                    set value [expr {abs($low) > abs($high) ? $low : $high}]
                    set detail [format "%s, %d samples, mean %.4g, sigma %.4g" $corner [llength $values] $mean $sigma]
                }
                if {$worst eq "" || abs($value) > abs($worst)} {
                    set worst $value
                    set where $detail
                    set run [file dirname [dict get [lindex $list 0] run]]
                }
            }
            default {
                error "row kind $kind is not max, min, sigma or 3sigma"
            }
        }
    }

    set result [dict create worst $worst crossing $where run $run]
    foreach bound {limit target} {
        set level [row_field $row $bound]
        if {$level eq ""} {
            dict set result margin_$bound ""
            continue
        }
        switch -- $kind {
            max - sigma { set margin [expr {$level - $worst}] }
            min { set margin [expr {$worst - $level}] }
            3sigma { set margin [expr {$level - abs($worst)}] }
        }
        # A floor makes the target a band: the figure must not fall below it either.
        set floor [row_field $row floor]
        if {$bound eq "target" && $floor ne ""} {
            set margin [expr {min($margin, $worst - $floor)}]
        }
        dict set result margin_$bound $margin
    }

    set strict [row_field $row strict 0]
    set meets [dict create]
    foreach bound {limit target} {
        set margin [dict get $result margin_$bound]
        dict set meets $bound [expr {$margin eq "" || $margin > 0 || ($margin == 0 && !($strict && $bound eq "limit"))}]
    }
    if {[row_field $row limit] eq "" && [row_field $row target] eq ""} {
        set status "reported"
    } elseif {![dict get $meets limit]} {
        set status "misses limit"
    } elseif {![dict get $meets target]} {
        set status "misses target"
    } else {
        set status "meets target"
    }
    dict set result status $status
    dict set result on_target [expr {[dict get $meets limit] && [dict get $meets target]}]
    return $result
}

# Every selected row of one candidate. Rows whose bench was not run are marked and left out.
proc size::judge {rows records benches corners} {
    set results [dict create]
    dict for {name row} $rows {
        set row [restrict_row $row $corners]
        if {[row_bench $row] ni $benches || [llength [dict get $row corners]] == 0} {
            dict set results $name [dict create status "not run"]
            continue
        }
        dict set results $name [judge_row $row $records]
    }
    return $results
}

proc size::restrict_row {row corners} {
    if {$corners eq ""} {
        return $row
    }
    set kept {}
    foreach corner [dict get $row corners] {
        if {$corner in $corners} {
            lappend kept $corner
        }
    }
    dict set row corners $kept
    return $row
}

# Smallest margin to target over the binding rows, each relative to its target
proc size::score {rows results} {
    set score ""
    dict for {name result} $results {
        set row [dict get $rows $name]
        if {![dict get $row binding] || [dict get $result status] eq "not run"} {
            continue
        }
        set scale [expr {abs([dict get $row target]) > 0 ? abs([dict get $row target]) : 1.0}]
        set relative [expr {[dict get $result margin_target] / $scale}]
        if {$score eq "" || $relative < $score} {
            set score $relative
        }
    }
    return $score
}

# Whether every binding row holds its limit at the corners of the short sign-off run, and the
# smallest margin to a limit there, relative to the limit
proc size::within_limits {rows records benches corners} {
    variable short_run
    set kept [expr {$corners eq "" ? $short_run : [lmap corner $short_run {
        expr {$corner in $corners ? $corner : [continue]}
    }]}]
    if {![llength $kept]} {
        return {1 ""}
    }
    set within 1
    set smallest ""
    dict for {name result} [judge $rows $records $benches $kept] {
        set row [dict get $rows $name]
        if {![dict get $row binding] || [dict get $result status] eq "not run"
            || [dict get $result margin_limit] eq ""} {
            continue
        }
        if {[dict get $result status] eq "misses limit"} {
            set within 0
        }
        set scale [expr {abs([dict get $row limit]) > 0 ? abs([dict get $row limit]) : 1.0}]
        set relative [expr {[dict get $result margin_limit] / $scale}]
        if {$smallest eq "" || $relative < $smallest} {
            set smallest $relative
        }
    }
    return [list $within $smallest]
}

proc size::qualifies {rows results} {
    dict for {name result} $results {
        if {[dict get [dict get $rows $name] binding] && [dict get $result status] ne "not run"
            && ![dict get $result on_target]} {
            return 0
        }
    }
    return 1
}

# Report

proc size::number_text {value} {
    if {$value eq ""} {
        return "none"
    }
    return [format %.4g $value]
}

proc size::target_text {row} {
    set target [number_text [row_field $row target]]
    if {[row_field $row floor] ne ""} {
        return "[number_text [dict get $row floor]] to $target"
    }
    return $target
}

proc size::margin_table {rows results} {
    variable root
    set lines [list "| Row | Figure | Worst | Crossing | Limit | Target | Margin to limit | Margin to target | Status | Run |" \
        "|---|---|---|---|---|---|---|---|---|---|"]
    dict for {name result} $results {
        set row [dict get $rows $name]
        set unit [row_field $row unit]
        set figure [dict get $row figure]
        if {$unit ne ""} {
            append figure " ($unit)"
        }
        if {[dict get $result status] eq "not run"} {
            lappend lines "| $name | $figure | | | [number_text [row_field $row limit]] | [target_text $row] | | | not run | |"
            continue
        }
        set run [dict get $result run]
        if {[string first $root/ $run] == 0} {
            set run [string range $run [string length $root/] end]
        }
        set status [dict get $result status]
        if {![dict get $row binding] && $status ne "reported"} {
            append status " (reported only)"
        }
        lappend lines [format "| %s | %s | %s | %s | %s | %s | %s | %s | %s | %s |" $name $figure \
            [number_text [dict get $result worst]] [dict get $result crossing] \
            [number_text [row_field $row limit]] [target_text $row] \
            [number_text [dict get $result margin_limit]] [number_text [dict get $result margin_target]] \
            $status $run]
    }
    return $lines
}
