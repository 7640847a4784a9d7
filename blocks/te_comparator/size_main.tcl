# Command line, sweep and report of size.tcl

namespace eval size {
    variable usage {usage: tclsh blocks/te_comparator/size.tcl --out SIZES --report REPORT [options]
       tclsh blocks/te_comparator/size.tcl probe [--start SIZES] [--work DIR] [--corner C] [--vcm V]
       tclsh blocks/te_comparator/size.tcl energy [--start SIZES] [--work DIR] [--deck transient=FILE]

  --cell NAME           comparator to size: te_comparator or dt_comparator (te_comparator)
  --reference FILE      TE sizes whose offset sigma and energy set the dt_comparator targets
                        (blocks/te_comparator/sizes.tcl)
  --out FILE            sizes file of the chosen point (the committed sizes.tcl only when named)
  --report FILE         Markdown margin report
  --start FILE          start point (blocks/te_comparator/sizes.tcl)
  --sweep FILE          Tcl file setting sweep, follow and require in place of those in size.tcl
                        (for dt_comparator, read after blocks/dt_comparator/sweep.tcl)
  --work DIR            run folders (build/sizing)
  --jobs N              ngspice runs in parallel (2)
  --benches LIST        benches to run (every bench a row needs)
  --corners LIST        run only these corners of each row
  --deck BENCH=FILE     bench deck in place of build/benches/CELL/BENCH.spice
  --reference-deck BENCH=FILE  the same for the TE reference runs of dt_comparator
  --samples N           mismatch samples of the offset rows (30)
  --final-samples N     samples of the chosen point (200)
  --probe-corner C      corner of the probe and operating points (tt_1v20_27)
  --probe-vcm V         input common mode of the probe (midpoint of 0.7 V and VDD - 0.1 V)
  --no-probe            leave out the probe and the expressions
  --no-split            leave out the offset by device group
  --no-branches         leave out the energy by VDD branch
  --no-faults           leave out the faults planted on the chosen point
  --keep-going          record a failed run against its candidate instead of stopping
  --ngspice COMMAND     simulator (ngspice)}
}

proc size::options {arguments defaults} {
    variable usage
    set options $defaults
    while {[llength $arguments]} {
        set arguments [lassign $arguments key]
        set name [string range $key 2 end]
        set stored [expr {[dict exists {deck decks reference-deck reference_decks} $name]
            ? [dict get {deck decks reference-deck reference_decks} $name] : ""}]
        if {![string match --* $key] || ![dict exists $defaults [expr {$stored ne "" ? $stored : $name}]]} {
            error "unknown option $key\n$usage"
        }
        switch -- $key {
            --no-probe - --no-split - --no-branches - --no-faults - --keep-going {
                dict set options [string range $key 2 end] 1
            }
            --deck - --reference-deck {
                if {![llength $arguments]} {
                    error "$key needs BENCH=FILE"
                }
                set arguments [lassign $arguments value]
                if {![regexp {^(\w+)=(.+)$} $value -> bench path]} {
                    error "$key needs BENCH=FILE, got $value"
                }
                dict set options $stored $bench [file normalize $path]
            }
            default {
                if {![llength $arguments]} {
                    error "$key needs a value"
                }
                set arguments [lassign $arguments value]
                dict set options $name $value
            }
        }
    }
    foreach name {jobs samples final-samples} {
        if {![dict exists $options $name]} {
            continue
        }
        set value [dict get $options $name]
        if {![string is integer -strict $value] || $value < 1} {
            error "--$name must be a positive integer"
        }
    }
    return $options
}

proc size::read_sweep {path} {
    if {![file readable $path]} {
        error "sweep file $path is missing"
    }
    set reader [interp create -safe]
    try {
        foreach name {sweep follow require} {
            $reader eval [list set $name [set ::$name]]
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        if {[catch {$reader eval $text} message]} {
            error "$path: $message"
        }
        foreach name {sweep follow require} {
            set ::$name [$reader eval [list set $name]]
        }
    } finally {
        interp delete $reader
    }
}

proc size::deck_path {options bench} {
    variable root
    variable cell
    if {[dict exists $options decks $bench]} {
        return [dict get $options decks $bench]
    }
    return [file join $root build benches $cell $bench.spice]
}

# Runs of one candidate: bench -> corner -> seeds, and the figures each (bench, corner) must print
proc size::plan {rows options samples} {
    set runs [dict create]
    set needs [dict create]
    dict for {name row} $rows {
        set row [restrict_row $row [dict get $options corners]]
        set bench [row_bench $row]
        if {$bench ni [dict get $options benches]} {
            continue
        }
        set seeds [expr {[dict get $row kind] in {sigma 3sigma} ? [lseq_seeds $samples] : [list ""]}]
        foreach corner [dict get $row corners] {
            foreach {table values} [list runs $seeds needs [list [row_name $row]]] {
                set known {}
                if {[dict exists [set $table] $bench $corner]} {
                    set known [dict get [set $table] $bench $corner]
                }
                foreach value $values {
                    if {$value ni $known} {
                        lappend known $value
                    }
                }
                dict set $table $bench $corner $known
            }
        }
    }
    return [list $runs $needs]
}

proc size::lseq_seeds {count} {
    set seeds {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        lappend seeds $seed
    }
    return $seeds
}

proc size::run_folder {candidate_folder bench corner seed} {
    if {$seed eq ""} {
        return [file join $candidate_folder $bench $corner]
    }
    return [file join $candidate_folder $bench $corner [format s%03d $seed]]
}

# Writes the decks of one candidate and returns folder -> {bench corner seed needs}
proc size::prepare {candidate_folder netlist options runs needs} {
    set prepared [dict create]
    dict for {bench corners} $runs {
        set body [bench_body [deck_path $options $bench]]
        dict for {corner seeds} $corners {
            foreach seed $seeds {
                set folder [run_folder $candidate_folder $bench $corner $seed]
                set title "size.tcl run of $bench at $corner"
                if {$seed ne ""} {
                    append title ", seed $seed"
                }
                write_run $folder [concat [header $title $corner $seed $netlist] $body]
                dict set prepared $folder [dict create bench $bench corner $corner seed $seed \
                    needs [dict get $needs $bench $corner]]
            }
        }
    }
    return $prepared
}

proc size::figures_done {folder figures} {
    variable prepared
    variable records
    set run [dict get $prepared $folder]
    set names [lmap figure $figures {dict get $figure name}]
    foreach need [dict get $run needs] {
        if {$need ni $names} {
            error "run $folder: no $need printed"
        }
    }
    foreach figure $figures {
        lappend records [dict merge $figure [dict create bench [dict get $run bench] \
            corner [dict get $run corner] seed [dict get $run seed] run $folder]]
    }
}

proc size::figures_failed {folder message} {
    variable failures
    puts stderr $message
    dict set failures $folder $message
}

# All runs of a set of candidates; returns candidate index -> records and failures
proc size::simulate {candidates folders netlists options runs needs} {
    variable prepared [dict create]
    variable records {}
    variable failures [dict create]
    set owner [dict create]
    foreach index [dict keys $candidates] {
        set mine [prepare [dict get $folders $index] [dict get $netlists $index] $options $runs $needs]
        foreach folder [dict keys $mine] {
            dict set owner $folder $index
        }
        set prepared [dict merge $prepared $mine]
    }
    set failed ""
    if {[dict get $options keep-going]} {
        set failed size::figures_failed
    }
    puts "size.tcl: [dict size $prepared] runs on [dict get $options jobs] jobs"
    run_all [dict keys $prepared] [dict get $options jobs] size::figures_done $failed

    set by_candidate [dict create]
    foreach index [dict keys $candidates] {
        set mine [lmap record $records {
            if {[dict get $owner [dict get $record run]] != $index} continue
            set record
        }]
        set failed_runs [dict values [dict filter $failures script {folder message} {
            expr {[dict get $owner $folder] == $index}
        }]]
        dict set by_candidate $index [dict create records $mine failures $failed_runs]
    }
    return $by_candidate
}

# Best point: one that meets every target if any does, then the lowest objective figure where a
# row is the objective, else the largest smallest margin to the targets. Where none does, one that
# holds every limit of the short run, then the largest smallest margin to those limits.
proc size::choose {judged} {
    set chosen ""
    dict for {index judgement} $judged {
        if {$chosen eq ""} {
            set chosen $index
            continue
        }
        set best [dict get $judged $chosen]
        set rank [list [dict get $judgement qualifies] [dict get $judgement within]]
        set best_rank [list [dict get $best qualifies] [dict get $best within]]
        if {$rank ne $best_rank} {
            if {[lindex $rank 0] > [lindex $best_rank 0] || ([lindex $rank 0] == [lindex $best_rank 0]
                && [lindex $rank 1] > [lindex $best_rank 1])} {
                set chosen $index
            }
            continue
        }
        if {[dict get $judgement qualifies] && [dict exists $judgement objective]
            && [dict get $judgement objective] ne ""} {
            if {[dict get $judgement objective] < [dict get $best objective]} {
                set chosen $index
            }
            continue
        }
        set key [expr {[dict get $judgement qualifies] ? "score" : "limit_score"}]
        set score [dict get $judgement $key]
        set best_score [dict get $best $key]
        if {$score ne "" && ($best_score eq "" || $score > $best_score)} {
            set chosen $index
        }
    }
    return $chosen
}

# Lowest figure of the objective row, "" where no row is the objective or it was not judged
proc size::objective {rows results} {
    dict for {name row} $rows {
        if {[row_field $row objective 0] && [dict exists $results $name worst]} {
            return [dict get $results $name worst]
        }
    }
    return ""
}

# The TE comparator's figures that set the double-tail targets, from its committed sizes
proc size::reference {options folder} {
    variable reference_rows
    variable te_rows
    variable cell
    set sized $cell
    use_cell te_comparator
    try {
        set rows [dict filter $te_rows script {name row} {expr {$name in $reference_rows}}]
        set rows [dict map {name row} $rows {dict set row corners tt_1v20_27}]
        set sizes [read_sizes [dict get $options reference]]
        file delete -force $folder
        set netlist [netlist $sizes $folder]
        set reference_options [dict replace $options corners "" decks [dict get $options reference_decks] keep-going 0 \
            benches [lsort -unique [lmap {name row} $rows {row_bench $row}]]]
        lassign [plan $rows $reference_options [dict get $options samples]] runs needs
        set simulated [simulate [dict create 0 $sizes] [dict create 0 $folder] \
            [dict create 0 $netlist] $reference_options $runs $needs]
        set results [judge $rows [dict get $simulated 0 records] [dict get $reference_options benches] ""]
    } finally {
        use_cell $sized
    }
    return [dict create sizes [dict get $options reference] folder $folder rows $rows results $results]
}

# Rows with the targets that the reference sets
proc size::apply_reference {rows reference} {
    variable reference_targets
    dict for {name fields} $reference_targets {
        set value [dict get $reference results $name worst]
        dict for {field factor} $fields {
            dict set rows $name $field [expr {$value * $factor}]
        }
    }
    dict for {name row} $rows {
        foreach field {target floor} {
            if {[row_field $row $field] eq "reference"} {
                error "row $name has no reference for its $field"
            }
        }
    }
    return $rows
}

proc size::main {arguments} {
    variable usage
    variable root
    variable cell
    variable rows
    variable status
    variable ngspice

    set position [lsearch -exact $arguments --cell]
    if {$position >= 0} {
        if {$position + 1 >= [llength $arguments]} {
            error "--cell needs a value"
        }
        use_cell [lindex $arguments $position+1]
    }
    if {[lindex $arguments 0] eq "probe"} {
        return [main_probe [lrange $arguments 1 end]]
    }
    if {[lindex $arguments 0] eq "energy"} {
        return [main_energy [lrange $arguments 1 end]]
    }
    # The probe, the energy branches and the faults are the TE comparator's.
    # The double-tail comparator is judged on 30 samples, as its sizing target is.
    set te [expr {$cell eq "te_comparator"}]
    set options [options $arguments [dict create cell $cell reference [file join $root blocks te_comparator sizes.tcl] reference_decks {} \
        out "" report "" start [file join $root blocks $cell sizes.tcl] \
        sweep "" \
        work [file join $root build [expr {$te ? "sizing" : "sizing-dt"}]] \
        jobs 2 benches [lsort -unique [lmap {name row} $rows {row_bench $row}]] corners "" decks {} \
        samples 30 final-samples [expr {$te ? 200 : 30}] probe-corner tt_1v20_27 probe-vcm "" \
        no-probe [expr {!$te}] no-split 0 no-branches [expr {!$te}] no-faults [expr {!$te}] \
        keep-going 0 ngspice ngspice]]
    foreach name {out report} {
        if {[dict get $options $name] eq ""} {
            error "--$name is required\n$usage"
        }
    }
    set ngspice [dict get $options ngspice]
    dict set options benches [split [string map {, " "} [dict get $options benches]]]
    dict set options corners [split [string map {, " "} [dict get $options corners]]]
    foreach corner [dict get $options corners] {
        corner $corner
    }
    kit

    # Candidates. A cell other than the TE comparator has its sweep, follow and require in its
    # own sweep.tcl, which --sweep then changes.
    if {!$te} {
        read_sweep [file join $root blocks $cell sweep.tcl]
    }
    if {[dict get $options sweep] ne ""} {
        read_sweep [dict get $options sweep]
    }
    set start [read_sizes [dict get $options start]]
    set list [candidates $start $::sweep $::follow $::require]
    set candidates [dict create]
    set folders [dict create]
    set netlists [dict create]
    set work [file normalize [dict get $options work]]

    # Targets measured on the TE comparator
    set reference ""
    if {!$te} {
        set reference [reference $options [file join $work reference]]
        set rows [apply_reference $rows $reference]
    }
    set index 0
    foreach sizes $list {
        incr index
        dict set candidates $index $sizes
        dict set folders $index [file join $work [format c%03d $index]]
        file delete -force [dict get $folders $index]
        dict set netlists $index [netlist $sizes [dict get $folders $index]]
    }
    puts "size.tcl: [dict size $candidates] candidates in $work"

    # Rows at their crossings
    lassign [plan $rows $options [dict get $options samples]] runs needs
    set simulated [simulate $candidates $folders $netlists $options $runs $needs]
    set judged [dict create]
    foreach index [dict keys $candidates] {
        if {[llength [dict get $simulated $index failures]]} {
            continue
        }
        set results [judge $rows [dict get $simulated $index records] [dict get $options benches] \
            [dict get $options corners]]
        lassign [within_limits $rows [dict get $simulated $index records] [dict get $options benches] \
            [dict get $options corners]] within limit_score
        dict set judged $index [dict create results $results score [score $rows $results] \
            qualifies [qualifies $rows $results] within $within limit_score $limit_score \
            objective [objective $rows $results]]
    }
    if {[dict size $judged] == 0} {
        error "every candidate has a failed run"
    }

    set chosen [choose $judged]

    # Offset of the chosen point over more samples
    set final_samples [dict get $options final-samples]
    if {$final_samples > [dict get $options samples]} {
        set statistic_rows [dict filter $rows script {name row} {
            expr {[dict get $row kind] in {sigma 3sigma} && [row_bench $row] in [dict get $options benches]}
        }]
        if {[dict size $statistic_rows]} {
            lassign [plan $statistic_rows $options $final_samples] final_runs final_needs
            set final_folder [file join [dict get $folders $chosen] final]
            set final [simulate [dict create $chosen [dict get $candidates $chosen]] \
                [dict create $chosen $final_folder] [dict create $chosen [dict get $netlists $chosen]] \
                [dict replace $options keep-going 0] $final_runs $final_needs]
            set results [dict get $judged $chosen results]
            dict set judged $chosen sweep_results $results
            set final_results [judge $statistic_rows [dict get $final $chosen records] \
                [dict get $options benches] [dict get $options corners]]
            dict for {name result} $final_results {
                dict set results $name $result
            }
            dict set judged $chosen results $results
            dict set judged $chosen qualifies [qualifies $rows $results]
            dict set judged $chosen score [score $rows $results]
        }
    }

    # Expressions at the chosen point
    set probe ""
    set probe_error ""
    if {![dict get $options no-probe]} {
        set corner [dict get $options probe-corner]
        set vcm [dict get $options probe-vcm]
        if {$vcm eq ""} {
            set vcm [format %.4g [expr {(0.7 + [dict get [corner $corner] vdd] - 0.1) / 2}]]
        }
        if {[catch {probe [dict get $candidates $chosen] [dict get $netlists $chosen] $corner $vcm \
                [file join [dict get $folders $chosen] probe]} probe]} {
            set probe_error $probe
            set probe ""
        }
    }

    # Offset by device group, energy by branch and faults of the chosen point
    set chosen_sizes [dict get $candidates $chosen]
    set chosen_netlist [dict get $netlists $chosen]
    set chosen_folder [dict get $folders $chosen]
    set split ""
    if {![dict get $options no-split]} {
        set split [offset_split $chosen_sizes $chosen_netlist [file join $chosen_folder split] $options]
    }
    set energy ""
    variable branch_corner
    if {![dict get $options no-branches] && "transient" in [dict get $options benches]
        && ([dict get $options corners] eq "" || $branch_corner in [dict get $options corners])} {
        set energy [energy_branches $chosen_netlist [file join $chosen_folder branches] $options]
        check_branch_total $energy [dict get $simulated $chosen records]
    }
    set fault_results [dict create]
    if {![dict get $options no-faults]} {
        set fault_results [fault_runs $chosen_sizes [file join $chosen_folder faults] $options]
    }
    set extras [dict create start $start split $split energy $energy faults $fault_results reference $reference \
        final_records [expr {[info exists final] ? [dict get $final $chosen records] : {}}]]

    write_sizes $chosen_sizes [dict get $options out]
    set lines [report $options $candidates $folders $simulated $judged $chosen $probe $probe_error $extras]
    set channel [open [dict get $options report] w]
    puts $channel [join $lines \n]
    close $channel
    puts [join [margin_table $rows [dict get $judged $chosen results]] \n]
    puts "size.tcl: candidate $chosen written to [dict get $options out], report in [dict get $options report]"
    if {$probe_error ne ""} {
        error "probe of the chosen point failed: $probe_error"
    }
    if {![dict get $judged $chosen qualifies]} {
        puts "size.tcl: no candidate meets every target"
        set status 2
    }
}

proc size::main_probe {arguments} {
    variable root
    variable cell
    variable ngspice
    set options [options $arguments [dict create start [file join $root blocks $cell sizes.tcl] \
        work [file join $root build sizing probe] corner tt_1v20_27 vcm "" ngspice ngspice]]
    set ngspice [dict get $options ngspice]
    set sizes [read_sizes [dict get $options start]]
    set folder [file normalize [dict get $options work]]
    file delete -force $folder
    set netlist [netlist $sizes $folder]
    set vcm [dict get $options vcm]
    set corner [dict get $options corner]
    if {$vcm eq ""} {
        set vcm [format %.4g [expr {(0.7 + [dict get [corner $corner] vdd] - 0.1) / 2}]]
    }
    set probe [probe $sizes $netlist $corner $vcm $folder]
    puts [join [expression_table $probe] \n]
    foreach {name value} [probe_figures $probe] {
        puts [format "%s = %.6g" $name $value]
    }
}

proc size::main_energy {arguments} {
    variable root
    variable cell
    variable ngspice
    set options [options $arguments [dict create start [file join $root blocks $cell sizes.tcl] \
        work [file join $root build sizing energy] decks {} ngspice ngspice]]
    set ngspice [dict get $options ngspice]
    set sizes [read_sizes [dict get $options start]]
    set folder [file normalize [dict get $options work]]
    file delete -force $folder
    set netlist [netlist $sizes $folder]
    set energy [energy_branches $netlist [file join $folder branches] $options]
    dict for {vcm entries} [dict get $energy table] {
        dict for {branch phases} $entries {
            dict for {phase value} $phases {
                puts [format "energy %s %s %s = %.6g" $vcm $branch $phase $value]
            }
        }
    }
}

# Report

proc size::relative {path} {
    variable root
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc size::probe_figures {probe} {
    set figures {}
    set t0 [dict get $probe t0]
    set latch [dict get $probe latch]
    set conventional [dict get $probe conventional]
    set mean [list apply {{table key} {
        expr {([dict get $table p $key] + [dict get $table n $key]) / 2.0}
    }}]
    lappend figures \
        t_opm_ps [expr {([dict get $probe t_on] - [dict get $probe t_clk]) * 1e12}] \
        t0_ps [expr {([dict get $probe t_end] - [dict get $probe t_on]) * 1e12}] \
        t0_expression_1_ps [expr {[{*}$mean $t0 expression_1] * 1e12}] \
        vthn_v [dict get $probe vthn] \
        cout_ff [expr {[{*}$mean $t0 cout] * 1e15}] \
        ip_ua [expr {[{*}$mean $t0 ip] * 1e6}] \
        gm_eff_7_us [expr {[{*}$mean $latch expression_7] * 1e6}] \
        gm_eff_7_swapped_us [expr {[{*}$mean $latch swapped_7] * 1e6}] \
        gm_latch_us [expr {[{*}$mean $latch gm] * 1e6}] \
        gds_latch_us [expr {[{*}$mean $latch gds] * 1e6}] \
        gm_eff_8_us [expr {[dict get $conventional expression_8] * 1e6}] \
        gm_saturation_us [expr {[dict get $conventional gm] * 1e6}] \
        mu_cox_n_ua [expr {[{*}$mean $latch kn] * 1e6}] \
        mu_cox_p_ua [expr {[{*}$mean $latch kp] * 1e6}]
    return $figures
}

proc size::expression_table {probe} {
    set f [probe_figures $probe]
    set ratio [list apply {{a b} {format %.3g [expr {$a / $b}]}}]
    return [list \
        "| Quantity | Expression | Value | Counterpart | Value | Ratio |" \
        "|---|---|---|---|---|---|" \
        [format "| t0 | (1) (V_THN/2) C_OUT / I_p | %.3g ps | transient, CLK1 at 0.9 VDD to output common mode at VDD - V_THN/2 | %.3g ps | %s |" \
            [dict get $f t0_expression_1_ps] [dict get $f t0_ps] \
            [{*}$ratio [dict get $f t0_expression_1_ps] [dict get $f t0_ps]]] \
        [format "| g_m,eff, TE latch | (7) | %.3g uS | gm of M0 and M4 at the same bias | %.3g uS | %s |" \
            [dict get $f gm_eff_7_us] [dict get $f gm_latch_us] \
            [{*}$ratio [dict get $f gm_eff_7_us] [dict get $f gm_latch_us]]] \
        [format "| g_m,eff, conventional latch | (8) | %.3g uS | gm of M0 in saturation | %.3g uS | %s |" \
            [dict get $f gm_eff_8_us] [dict get $f gm_saturation_us] \
            [{*}$ratio [dict get $f gm_eff_8_us] [dict get $f gm_saturation_us]]]]
}

proc size::report {options candidates folders simulated judged chosen probe probe_error {extras {}}} {
    variable rows
    variable devices
    set judgement [dict get $judged $chosen]
    set results [dict get $judgement results]
    set verdict [expr {[dict get $judgement qualifies] ? "meets the target of every row that was run" \
        : "does not meet every target"}]
    variable cells
    variable cell
    set lines [list "# [dict get $cells $cell title]" ""]
    set count [dict size $candidates]
    set command blocks/te_comparator/size.tcl
    if {$cell ne "te_comparator"} {
        append command " --cell $cell"
    }
    lappend lines "This report was written by $command from the start point\
        [relative [file normalize [dict get $options start]]]. Of $count\
        [expr {$count == 1 ? "candidate" : "candidates"}], [relative [dict get $folders $chosen]]\
        was chosen, and it $verdict." ""
    if {[dict exists $extras reference] && [dict get $extras reference] ne ""} {
        lappend lines {*}[reference_report [dict get $extras reference] $rows]
    }
    if {[objective $rows $results] ne ""} {
        dict for {name row} $rows {
            if {[row_field $row objective 0]} {
                lappend lines "Among the candidates that meet every binding target, the one with the lowest\
                    worst $name was chosen." ""
            }
        }
    }
    set missing {}
    dict for {name result} $results {
        if {[dict get $result status] eq "not run"} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        lappend lines "These rows were not judged, because their bench or their corners were not run:\
            [join $missing {, }]. The benches run were [join [dict get $options benches] {, }]." ""
    }
    if {[llength [dict get $options corners]]} {
        lappend lines "Only these corners were run: [join [dict get $options corners] {, }]." ""
    }

    lappend lines "## Margins" "" \
        "Each row gives the worst figure over its corners and every Vcm the bench sweeps, and the crossing that gave it." ""
    lappend lines {*}[margin_table $rows $results] ""

    set records [dict get $simulated $chosen records]
    lappend lines "## Crossings" "" \
        "The worst figure of each row at each of its corners, and at each common mode the bench sweeps,\
        from the sweep's runs of the chosen point." ""
    lappend lines {*}[crossing_table $rows $records [dict get $options benches] [dict get $options corners]] ""
    set final_records [expr {[dict exists $extras final_records] ? [dict get $extras final_records] : {}}]
    if {[llength $final_records]} {
        set statistic_rows [dict filter $rows script {name row} {expr {[dict get $row kind] in {sigma 3sigma}}}]
        lappend lines "The offset rows of the chosen point over [dict get $options final-samples] samples:" ""
        lappend lines {*}[crossing_table $statistic_rows $final_records [dict get $options benches] \
            [dict get $options corners]] ""
    }

    if {[dict exists $extras split] && [dict get $extras split] ne ""} {
        set split [dict get $extras split]
        set row [restrict_row [dict get $rows [dict get $split row]] [dict get $options corners]]
        set full [dict map {corner result} [judge_by_corner $row $records] {dict get $result worst}]
        lappend lines {*}[split_report $split $full]
    }
    if {[dict exists $extras energy] && [dict get $extras energy] ne ""} {
        set hand ""
        if {$probe ne "" && [dict get $probe corner] eq [dict get $extras energy corner]} {
            set hand [list [expr {[dict get [probe_figures $probe] cout_ff] * 1e-15}] \
                [dict get [corner [dict get $probe corner]] vdd]]
        }
        lappend lines {*}[branch_report [dict get $extras energy] $hand]
    }
    if {[dict exists $extras faults]} {
        lappend lines {*}[fault_report [dict get $extras faults]]
    }

    lappend lines "## Sizes" "" "| Device | W per finger (um) | L (um) | Fingers |" "|---|---|---|---|"
    set sizes [dict get $candidates $chosen]
    foreach device $devices {
        lappend lines "| $device | [dict get $sizes ${device}_w] | [dict get $sizes ${device}_l] | [dict get $sizes ${device}_nf] |"
    }
    lappend lines ""

    if {[dict size $candidates] > 1 || [dict size $judged] < [dict size $candidates]} {
        set names [dict keys [dict filter $results script {name result} {
            expr {[dict get $result status] ne "not run"}
        }]]
        lappend lines "## Candidates" "" \
            "Each candidate's changes from the start point and the worst figure of each row over the\
            sweep's samples." "" \
            "| Candidate | Changes | [join $names { | }] | Smallest margin to target, relative | Meets every target | Failed runs |" \
            "|---|---|[string repeat ---| [llength $names]]---|---|---|"
        set start [dict get $extras start]
        dict for {index sizes} $candidates {
            set failures [dict get $simulated $index failures]
            set changes [join [lmap name [variables] {
                expr {[dict get $sizes $name] == [dict get $start $name] ? [continue]
                    : "$name [dict get $sizes $name]"}
            }] ", "]
            if {[dict exists $judged $index]} {
                set score [dict get $judged $index score]
                set key [expr {[dict exists $judged $index sweep_results] ? "sweep_results" : "results"}]
                set figures [lmap name $names {number_text [dict get $judged $index $key $name worst]}]
                lappend lines [format "| %s | %s | %s | %s | %s | %s |" [relative [dict get $folders $index]] \
                    $changes [join $figures { | }] [expr {$score eq "" ? "" : [format %.3g $score]}] \
                    [expr {[dict get $judged $index qualifies] ? "yes" : "no"}] [llength $failures]]
            } else {
                lappend lines "| [relative [dict get $folders $index]] | $changes | [string repeat { |} [llength $names]] | no | [llength $failures] |"
            }
        }
        lappend lines ""
    }

    if {$probe ne ""} {
        lappend lines {*}[probe_report $probe [file join [dict get $folders $chosen] probe]]
    } elseif {$probe_error ne ""} {
        lappend lines "## Latch expressions" "" "The probe of the chosen point failed: $probe_error" ""
    }
    return $lines
}

proc size::reference_report {reference rows} {
    variable reference_targets
    set lines [list "## Reference" "" \
        "The targets of the offset_sigma and energy rows come from the TE comparator at its sizes in\
        [relative [file normalize [dict get $reference sizes]]], run in the same study at tt_1v20_27." "" \
        "| Row | TE comparator | Crossing | Run | Double-tail target |" "|---|---|---|---|---|"]
    dict for {name result} [dict get $reference results] {
        lappend lines [format "| %s | %s | %s | %s | %s |" $name [number_text [dict get $result worst]] \
            [dict get $result crossing] [relative [dict get $result run]] [target_text [dict get $rows $name]]]
    }
    lappend lines ""
    return $lines
}

proc size::probe_report {probe folder} {
    set lines [list "## Latch expressions" ""]
    lappend lines "The probe is one comparison at Vid = +50 mV and Vcm = [dict get $probe vcm] V at\
        [dict get $probe corner] after 20 ns of clock low, with the bench's clock driver and loads.\
        Each latch device is then simulated alone, as a kit device of its size held at the probe's\
        node voltages by ideal sources. The runs are under [relative $folder]." ""
    lappend lines "mu Cox of each device comes from a second operating point at the same gate voltage and\
        Vds = 10 mV, as gds / ((W/L) (|Vgs| - |Vth| - |Vds|)) with the total width and the drawn\
        length. The same W/L goes into the expressions, so the gap between drawn and effective\
        length cancels." ""
    lappend lines "Without the boost, the output common mode of the TE latch settles roughly V_THN below\
        VDD, near the trip point, and approaches it slowly. We therefore measure t0 from CLK1\
        reaching 0.9 VDD (switches fully on) until the common mode has fallen by V_THN/2, and\
        evaluate (1) with that swing. V_THN is the threshold of M4 in reset. I_p is the net current\
        pulling an output down (the switch current less the PMOS latch current), and C_OUT is the\
        20 fF load with the drain capacitance of the PMOS latch device and the switch and the gate\
        capacitance of the opposite NMOS latch device. Both are taken for each side when the common\
        mode has fallen by V_THN/4, and the sides are averaged. Left out are the charge lost while\
        CLK1 rises, the fall of I_p near the trip point (so (1) reads low where the common mode\
        stalls not far below VDD - V_THN/2), the differential current of the regeneration that\
        begins during t0, and the CLK1 feedthrough." ""
    lappend lines "Expression (7) is taken at the same instant, because at the CLK1 edge both drain-source\
        voltages are still near zero. Expression (8) uses M0 with the gate voltage it sees when CLK1\
        crosses VDD/2 and its drain V_THN/2 above ground, as in a conventional latch halfway through\
        its t0. At L = 0.13 um the square law of (8) reads above the kit's gm." ""
    lappend lines {*}[expression_table $probe] ""

    set f [probe_figures $probe]
    lappend lines "| Quantity | Value |" "|---|---|"
    foreach {name label unit scale} {
        t_opm_ps "CLK at VDD/2 to CLK1 at 0.9 VDD" ps 1
        vthn_v "V_THN, M4 in reset" mV 1e3
        ip_ua "I_p" uA 1
        cout_ff "C_OUT" fF 1
        mu_cox_n_ua "mu_n Cox" uA/V2 1
        mu_cox_p_ua "mu_p Cox" uA/V2 1
        gds_latch_us "gds of M0 and M4 at the (7) bias" uS 1
    } {
        lappend lines [format "| %s | %.4g %s |" $label [expr {[dict get $f $name] * $scale}] $unit]
    }
    lappend lines ""

    lappend lines "| Node | Reset (V) | CLK1 at VDD/2 (V) | t0 halfway (V) |" "|---|---|---|---|"
    foreach node {OUTP OUTN DP DN BP BN X CLK1} {
        lappend lines [format "| %s | %.4g | %.4g | %.4g |" $node [dict get $probe reset $node] \
            [dict get $probe start $node] [dict get $probe middle $node]]
    }
    lappend lines ""
    return $lines
}
