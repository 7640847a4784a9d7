# Offset by device group, energy by VDD branch, faults and crossings of the chosen point

namespace eval size {
    # Offset groups. Every device left over belongs to the rest.
    variable offset_groups {
        input_pair {M8 M9}
        M6-7 {M6 M7}
        M4-5 {M4 M5}
        M0-1 {M0 M1}
        M2-3 {M2 M3}
    }

    # VDD branches: the devices whose VDD terminal (drain, gate or source, never the bulk) is
    # moved behind an ammeter. A branch whose devices are not in the cell is reported as absent.
    variable branches {
        latch {M0 M1}
        precharge {M12 M13}
        clk1 {MD1 MD3}
        compensation {MK*}
    }
    variable branch_corner tt_1v20_27
    variable branch_cycles {2 5}

    # Faults that change sizes.tcl, each with the row that must fail
    variable faults {
        input_half_width {patch tests/faults/input_half_width.patch row offset_3sigma}
        tail_quarter_width {patch tests/faults/tail_quarter_width.patch row delay}
    }
}

# Cell netlists with some devices changed

proc size::read_text {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc size::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc size::instance_names {text} {
    variable cell
    set inside 0
    set names {}
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\M" $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.ends\M} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^X(\S+)\s} $line -> name]} {
            lappend names $name
        }
    }
    return $names
}

# The mismatch of every device outside keep is switched off with the kit's mm_ok instance parameter
proc size::mismatch_netlist {text keep} {
    set names [instance_names $text]
    foreach device $keep {
        if {$device ni $names} {
            error "the netlist has no device X$device"
        }
    }
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^X(\S+)\s.*\msg13_lv_[np]mos\M} $line -> name] && $name in $names
            && $name ni $keep} {
            if {[regexp {\mmm_ok=} $line]} {
                error "X$name already sets mm_ok: $line"
            }
            append line " mm_ok=0"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc size::group_members {groups names} {
    set members [dict create]
    set taken {}
    dict for {group devices} $groups {
        foreach device $devices {
            if {$device ni $names} {
                error "offset group $group names $device, which is not in the cell"
            }
        }
        dict set members $group $devices
        lappend taken {*}$devices
    }
    set rest [lmap name $names {expr {$name in $taken ? [continue] : $name}}]
    dict set members rest $rest
    return $members
}

# Ammeters in the VDD branches. Returns the netlist and branch -> devices found.
proc size::branch_netlist {text branches} {
    variable cell
    set names [instance_names $text]
    set found [dict create]
    set owner [dict create]
    dict for {branch patterns} $branches {
        set devices {}
        foreach pattern $patterns {
            foreach name $names {
                if {[string match $pattern $name] && ![dict exists $owner $name]} {
                    lappend devices $name
                    dict set owner $name $branch
                }
            }
        }
        dict set found $branch $devices
    }

    set lines {}
    set moved [dict create]
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\M" $line]} {
            set inside 1
        }
        if {$inside && [regexp {^X(\S+)\s} $line -> name] && [dict exists $owner $name]} {
            set words [split [regsub -all {\s+} [string trim $line] " "] " "]
            set net vdd_[dict get $owner $name]
            set count 0
            foreach index {1 2 3} {
                if {[string equal -nocase [lindex $words $index] VDD]} {
                    lset words $index $net
                    incr count
                }
            }
            if {$count == 0} {
                error "X$name of branch [dict get $owner $name] has no terminal on VDD: $line"
            }
            dict set moved $name 1
            set line [join $words " "]
        }
        if {$inside && [regexp -nocase {^\.ends\M} $line]} {
            dict for {branch devices} $found {
                if {[llength $devices]} {
                    lappend lines "Vbranch_$branch VDD vdd_$branch 0"
                }
            }
            set inside 0
        }
        lappend lines $line
    }
    if {[dict size $moved] != [dict size $owner]} {
        error "not every branch device of $cell was found inside .subckt $cell"
    }
    return [list [join $lines \n] $found]
}

# Offset by device group

proc size::offset_split {sizes netlist folder options} {
    variable rows
    variable offset_groups
    set members [group_members $offset_groups [instance_names [read_text $netlist]]]
    set row_names [dict keys [dict filter $rows script {name row} {
        expr {[dict get $row kind] eq "sigma" && [row_bench $row] in [dict get $options benches]}
    }]]
    if {![llength $row_names]} {
        return ""
    }
    set row_name [lindex $row_names 0]
    set statistic_rows [dict create $row_name [dict get $rows $row_name]]

    set candidates [dict create]
    set folders [dict create]
    set netlists [dict create]
    set text [read_text $netlist]
    dict for {group devices} $members {
        set group_folder [file join $folder $group]
        file delete -force $group_folder
        set group_netlist [file join $group_folder [file tail $netlist]]
        write_text $group_netlist [mismatch_netlist $text $devices]
        dict set candidates $group $sizes
        dict set folders $group $group_folder
        dict set netlists $group $group_netlist
    }
    lassign [plan $statistic_rows $options [dict get $options samples]] runs needs
    set simulated [simulate $candidates $folders $netlists [dict replace $options keep-going 0] $runs $needs]

    set row [restrict_row [dict get $rows $row_name] [dict get $options corners]]
    set split [dict create row $row_name bench [row_bench $row] corners [dict get $row corners] \
        groups [dict create]]
    dict for {group devices} $members {
        set by_corner [dict create]
        foreach corner [dict get $row corners] {
            set values {}
            foreach record [dict get $simulated $group records] {
                if {[dict get $record corner] eq $corner && [dict get $record name] eq [row_name $row]} {
                    lappend values [dict get $record value]
                }
            }
            lassign [statistic sigma $values] mean sigma
            dict set by_corner $corner [dict create sigma $sigma mean $mean samples [llength $values] \
                run [file join [dict get $folders $group] [row_bench $row] $corner]]
        }
        dict set split groups $group [dict create devices $devices corners $by_corner]
    }
    return $split
}

proc size::split_report {split full} {
    if {$split eq ""} {
        return {}
    }
    set row [dict get $split row]
    set corners [dict get $split corners]
    set lines [list "## Offset by device group" ""]
    lappend lines "Each group keeps its own mismatch and every other device has it switched off with the\
        kit's mm_ok=0, over the seeds of the $row row. Switching mismatch off changes the draws that\
        the remaining devices get, so a group is compared with the full run only as a sigma. The groups\
        add as variances, and the root sum of squares of the groups is set beside the full figure of\
        the sweep." ""
    lappend lines "| Group | Devices | [join [lmap corner $corners {string cat "$corner (mV)"}] { | }] |" \
        "|---|---|[string repeat ---| [llength $corners]]"
    set squares [dict create]
    dict for {group entry} [dict get $split groups] {
        set cells {}
        foreach corner $corners {
            set sigma [dict get $entry corners $corner sigma]
            if {![dict exists $squares $corner]} {
                dict set squares $corner 0.0
            }
            dict set squares $corner [expr {[dict get $squares $corner] + $sigma ** 2}]
            lappend cells [format %.3g $sigma]
        }
        lappend lines "| [string map {_ " "} $group] | [join [dict get $entry devices] {, }] | [join $cells { | }] |"
    }
    lappend lines "| root sum of squares | | [join [lmap corner $corners {format %.3g [expr {sqrt([dict get $squares $corner])}]}] { | }] |"
    if {$full ne ""} {
        lappend lines "| every device | | [join [lmap corner $corners {format %.3g [dict get $full $corner]}] { | }] |"
    }
    set first [dict get [lindex [dict values [dict get $split groups]] 0] corners [lindex $corners 0]]
    lappend lines "" "Samples per group and corner: [dict get $first samples]. Runs:\
        [relative [file dirname [file dirname [file dirname [dict get $first run]]]]]/GROUP/[dict get $split bench]/CORNER." ""
    return $lines
}

# Energy by VDD branch

proc size::branch_control {present} {
    variable branch_cycles
    lassign $branch_cycles first last
    set count [expr {$last - $first + 1}]
    set names [concat $present total]
    set lines [list ".control" "set num_threads=1" "let step = 0" "while step < 3" \
        "  alterparam vcm_step = \$&step" "  reset" "  tran 5p [expr {2 * $last + 26}]n" \
        "  let supply = v(vdd)\[length(v(vdd))-1\]" "  let half = supply/2"]
    foreach name $names {
        lappend lines "  let ${name}_evaluation = 0" "  let ${name}_reset = 0"
    }
    lappend lines "  let k = $first" "  while k <= $last" \
        "    meas tran trise when v(clk)=\$&half rise=\$&k" \
        "    meas tran tfall when v(clk)=\$&half fall=\$&k" \
        "    let tnext = trise + 2n"

    # The bench source delivers a negative current, an ammeter from VDD a positive one
    foreach name $names {
        set source [expr {$name eq "total" ? "vdd" : "v.xdut.vbranch_$name"}]
        set sign [expr {$name eq "total" ? "-" : "+"}]
        foreach {phase from to} {evaluation trise tfall reset tfall tnext} {
            lappend lines "    meas tran charge integ i($source) from=\$&$from to=\$&$to" \
                "    let ${name}_$phase = ${name}_$phase $sign charge*supply/$count"
        }
    }
    lappend lines "    let k = k + 1" "  end"
    foreach name $names {
        lappend lines "  let ${name}_evaluation_fj = ${name}_evaluation*1e15" \
            "  let ${name}_reset_fj = ${name}_reset*1e15" \
            "  print ${name}_evaluation_fj ${name}_reset_fj"
    }
    lappend lines "  let step = step + 1" "end" ".endc"
    return $lines
}

proc size::branch_deck {netlist corner bench_path found} {
    set text [join [bench_body $bench_path] \n]
    if {![regexp -indices {(?w)^\.control\s*$.*?^\.endc\s*$} $text span]} {
        error "$bench_path has no .control block"
    }
    if {![regexp {alterparam vcm_step} $text] || ![regexp -line {^Vdd VDD } $text]} {
        error "$bench_path does not step vcm_step or has no Vdd source"
    }
    set present [dict keys [dict filter $found script {branch devices} {llength $devices}]]
    set text [string replace $text {*}$span [join [branch_control $present] \n]]
    return [concat [header "size.tcl energy by VDD branch at $corner" $corner "" $netlist] [split $text \n]]
}

proc size::energy_branches {netlist folder options} {
    variable branches
    variable branch_corner
    lassign [branch_netlist [read_text $netlist] $branches] text found
    file delete -force $folder
    set branch_netlist [file join $folder [file tail $netlist]]
    write_text $branch_netlist $text
    set run [file join $folder transient $branch_corner]
    write_run $run [branch_deck $branch_netlist $branch_corner [deck_path $options transient] $found]
    variable branch_figures ""
    run_all [list $run] 1 [list apply {{folder figures} {set ::size::branch_figures $figures}}]

    set table [dict create]
    foreach figure $branch_figures {
        if {![regexp {^(\w+)_(evaluation|reset)_fj$} [dict get $figure name] -> branch phase]} {
            continue
        }
        dict set table [dict get $figure vcm] $branch $phase [dict get $figure value]
    }
    if {[dict size $table] != 3} {
        error "run $run: expected figures at three Vcm, got [dict size $table]"
    }
    dict for {vcm entries} $table {
        foreach branch [concat [dict keys $branches] total] {
            set present [expr {$branch eq "total" || [llength [dict get $found $branch]]}]
            foreach phase {evaluation reset} {
                if {$present && ![dict exists $entries $branch $phase]} {
                    error "run $run: no ${branch}_${phase}_fj at Vcm $vcm V"
                }
            }
        }
    }
    return [dict create corner $branch_corner found $found table $table run $run]
}

proc size::branch_summary {energy} {
    variable branches
    set rows [dict create]
    dict for {vcm entries} [dict get $energy table] {
        set sum 0.0
        foreach {label branch phase} {
            "latch PMOS in evaluation" latch evaluation
            "latch PMOS in reset" latch reset
            "B precharge" precharge both
            "CLK1 generator" clk1 both
            "compensation" compensation both
        } {
            if {![llength [dict get $energy found $branch]]} {
                dict set rows $label $vcm ""
                continue
            }
            set value [expr {$phase eq "both" ? [dict get $entries $branch evaluation]
                + [dict get $entries $branch reset] : [dict get $entries $branch $phase]}]
            dict set rows $label $vcm $value
            set sum [expr {$sum + $value}]
        }
        set total [expr {[dict get $entries total evaluation] + [dict get $entries total reset]}]
        dict set rows "rest (bulks, leakage)" $vcm [expr {$total - $sum}]
        dict set rows "total from VDD" $vcm $total
    }
    return $rows
}

proc size::branch_report {energy hand} {
    if {$energy eq ""} {
        return {}
    }
    set summary [branch_summary $energy]
    set vcms [lsort -real [dict keys [dict get $energy table]]]
    set lines [list "## Energy by VDD branch" ""]
    lappend lines "The VDD terminals of each group of devices are moved behind their own ammeter in a copy of\
        the netlist, and the transient bench's stimulus is run with its control block replaced by one\
        that integrates each ammeter over the evaluation half period (CLK high) and the reset half\
        period, averaged over the same cycles as energy_fj, at [dict get $energy corner]. The run is\
        [relative [dict get $energy run]]." ""
    lappend lines "| Branch | Devices | [join [lmap vcm $vcms {string cat "Vcm $vcm V (fJ)"}] { | }] |" \
        "|---|---|[string repeat ---| [llength $vcms]]"
    set devices [dict create "latch PMOS in evaluation" latch "latch PMOS in reset" latch \
        "B precharge" precharge "CLK1 generator" clk1 compensation compensation]
    dict for {label values} $summary {
        set names ""
        if {[dict exists $devices $label]} {
            set names [join [dict get $energy found [dict get $devices $label]] {, }]
            if {$names eq ""} {
                set names "none in the cell"
            }
        }
        set cells [lmap vcm $vcms {
            set value [dict get $values $vcm]
            expr {$value eq "" ? "" : [format %.3g $value]}
        }]
        lappend lines "| $label | $names | [join $cells { | }] |"
    }
    lappend lines ""
    if {$hand ne ""} {
        lassign $hand cout vdd
        set figure [expr {$cout * $vdd ** 2 * 1e15}]
        set measured [dict get $summary "latch PMOS in reset" [lindex $vcms 0]]
        lappend lines [format "As a hand check, the losing output's recharge is C_OUT VDD^2 = %.3g fF x (%.3g V)^2\
            = %.3g fJ, with C_OUT from the probe (the 20 fF load and the device capacitance on OUT).\
            The latch PMOS draw %.3g fJ in reset at Vcm %s V, %.2f times the hand figure." \
            [expr {$cout * 1e15}] $vdd $figure $measured [lindex $vcms 0] [expr {$measured / $figure}]] ""
    }
    return $lines
}

# Faults planted on the chosen point

proc size::plant_fault {sizes_file patch out} {
    variable root
    set patch_path [file join $root $patch]
    if {![file readable $patch_path]} {
        error "fault patch $patch_path is missing"
    }
    if {[auto_execok patch] eq ""} {
        error "the patch command is not installed"
    }
    file mkdir [file dirname $out]
    if {[catch {exec patch --quiet --batch --fuzz=3 --no-backup-if-mismatch -r - -o $out $sizes_file $patch_path 2>@1} message]} {
        error "fault patch $patch does not apply to $sizes_file: $message"
    }
    return [read_sizes $out]
}

proc size::fault_runs {sizes folder options} {
    variable faults
    variable rows
    set results [dict create]
    set candidates [dict create]
    set folders [dict create]
    set netlists [dict create]
    set wanted [dict create]
    file delete -force $folder
    file mkdir $folder
    set sizes_file [file join $folder sizes.tcl]
    write_sizes $sizes $sizes_file
    dict for {fault entry} $faults {
        set row_name [dict get $entry row]
        set row [restrict_row [dict get $rows $row_name] [dict get $options corners]]
        if {[row_bench $row] ni [dict get $options benches] || ![llength [dict get $row corners]]} {
            continue
        }
        set fault_folder [file join $folder $fault]
        set planted [plant_fault $sizes_file [dict get $entry patch] [file join $fault_folder planted.tcl]]
        if {$planted eq $sizes} {
            error "fault $fault leaves the sizes unchanged"
        }
        dict set candidates $fault $planted
        dict set folders $fault $fault_folder
        dict set netlists $fault [netlist $planted $fault_folder]
        dict set wanted $fault $row_name
    }
    dict for {fault row_name} $wanted {
        set single [dict create $row_name [dict get $rows $row_name]]
        lassign [plan $single $options [dict get $options samples]] runs needs
        set simulated [simulate [dict create $fault [dict get $candidates $fault]] \
            [dict create $fault [dict get $folders $fault]] [dict create $fault [dict get $netlists $fault]] \
            [dict replace $options keep-going 0] $runs $needs]
        set row [restrict_row [dict get $rows $row_name] [dict get $options corners]]
        set records [dict get $simulated $fault records]
        dict set results $fault [dict create row $row_name patch [dict get $faults $fault patch] \
            result [judge_row $row $records] corners [judge_by_corner $row $records]]
    }
    return $results
}

proc size::fault_report {fault_results} {
    variable rows
    if {![dict size $fault_results]} {
        return {}
    }
    set lines [list "## Faults on the chosen point" ""]
    lappend lines "Each patch is applied to the chosen sizes, and the row it must fail is run at that row's\
        corners. The fault is caught when the row misses its limit at one corner or more, and each\
        corner's figure is listed." ""
    lappend lines "| Fault | Patch | Row | Corner | Figure | Crossing | Limit | Caught | Run |" \
        "|---|---|---|---|---|---|---|---|---|"
    dict for {fault entry} $fault_results {
        set row [dict get $rows [dict get $entry row]]
        dict for {corner result} [dict get $entry corners] {
            set caught [expr {[dict get $result status] eq "misses limit" ? "yes" : "no"}]
            lappend lines [format "| %s | %s | %s | %s | %s | %s | %s | %s | %s |" $fault \
                [dict get $entry patch] [dict get $entry row] $corner \
                [number_text [dict get $result worst]] [dict get $result crossing] \
                [number_text [row_field $row limit]] $caught [relative [dict get $result run]]]
        }
    }
    lappend lines ""
    set missed [dict keys [dict filter $fault_results script {fault entry} {
        expr {[dict get $entry result status] ne "misses limit"}
    }]]
    if {[llength $missed]} {
        lappend lines "Not caught on the chosen point: [join $missed {, }]." ""
    }
    return $lines
}

# Crossings: the worst figure of each row at each corner and common mode

proc size::judge_by_corner {row records} {
    set results [dict create]
    foreach corner [dict get $row corners] {
        dict set row corners [list $corner]
        dict set results $corner [judge_row $row $records]
    }
    return $results
}

proc size::crossing_table {rows records benches corners} {
    set lines [list "| Row | Corner | Figure by Vcm | Worst | Run |" "|---|---|---|---|---|"]
    dict for {name row} $rows {
        set row [restrict_row $row $corners]
        if {[row_bench $row] ni $benches} {
            continue
        }
        dict for {corner result} [judge_by_corner $row $records] {
            set by_vcm {}
            if {[dict get $row kind] in {max min}} {
                set mine [lmap record $records {
                    expr {[dict get $record bench] eq [row_bench $row] && [dict get $record name] eq [row_name $row]
                        && [dict get $record corner] eq $corner && [dict get $record vcm] ne "" ? $record : [continue]}
                }]
                set single $row
                dict set single corners [list $corner]
                foreach vcm [lsort -real -unique [lmap record $mine {dict get $record vcm}]] {
                    set at [lmap record $mine {expr {[dict get $record vcm] == $vcm ? $record : [continue]}}]
                    lappend by_vcm [format "%s V: %.4g" $vcm [dict get [judge_row $single $at] worst]]
                }
            }
            lappend lines [format "| %s | %s | %s | %s | %s |" $name $corner [join $by_vcm ", "] \
                [number_text [dict get $result worst]] [relative [dict get $result run]]]
        }
    }
    return $lines
}

# The branch run repeats the bench's energy integration, so its total must agree with energy_fj
proc size::check_branch_total {energy records {tolerance 0.01}} {
    dict for {vcm entries} [dict get $energy table] {
        set total [expr {[dict get $entries total evaluation] + [dict get $entries total reset]}]
        set bench ""
        foreach record $records {
            if {[dict get $record bench] eq "transient" && [dict get $record name] eq "energy_fj"
                && [dict get $record corner] eq [dict get $energy corner] && [dict get $record vcm] == $vcm} {
                set bench [dict get $record value]
            }
        }
        if {$bench eq ""} {
            error "no transient.energy_fj at [dict get $energy corner], Vcm $vcm V to check the branch total against"
        }
        if {abs($total - $bench) > $tolerance * abs($bench)} {
            error [format "branch total %.4g fJ at Vcm %s V differs from energy_fj %.4g fJ by more than %g %%" \
                $total $vcm $bench [expr {100 * $tolerance}]]
        }
    }
}
