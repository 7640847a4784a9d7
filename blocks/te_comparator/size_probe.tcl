# Latch operating points and the paper's expressions (1), (7) and (8) for size.tcl

namespace eval size {
    variable load 20e-15
    variable probe_vid 0.05
    # Drain-source voltage of the triode operating points that give mu Cox
    variable triode_vds 0.01
    variable models {n sg13_lv_nmos p sg13_lv_pmos}
    variable op_parameters {gm gds vth ids cdd cjd cgg cgsol cgdol}
    variable nodes {clk xdut.clk1 outp outn xdut.dp xdut.dn xdut.bp xdut.bn xdut.x}

    # Latch devices of each side: the PMOS and NMOS of the inverter driving OUT, the switch and
    # the reset device
    variable sides {
        p {out OUTP d DP other_out OUTN other_d DN b BP pmos M0 nmos M4 switch M2 reset M7}
        n {out OUTN d DN other_out OUTP other_d DP b BN pmos M1 nmos M5 switch M3 reset M6}
    }
}

# Probe transient

# One comparison at +50 mV after 20 ns of clock low, with the bench's clock driver and loads
proc size::probe_deck {netlist corner vcm} {
    variable load
    variable probe_vid
    variable nodes
    set lines [header "size.tcl probe at $corner, Vcm $vcm V" $corner "" $netlist]
    lappend lines \
        "xdut VDD VSS CLK INP INN OUTP OUTN te_comparator" \
        "Coutp OUTP VSS $load" \
        "Coutn OUTN VSS $load" \
        "Vdd VDD VSS \{vdd\}" \
        "Vss VSS 0 0" \
        "Vddclk VDDCLK VSS \{vdd\}" \
        "Vclk CLKIN VSS pulse(0 \{vdd\} 20n 20p 20p 0.98n 2n)" \
        "xclk1 CLKB CLKIN VDDCLK VSS sg13g2_inv_4" \
        "xclk2 CLK CLKB VDDCLK VSS sg13g2_inv_4" \
        "Vinp INP VSS [expr {$vcm + $probe_vid / 2}]" \
        "Vinn INN VSS [expr {$vcm - $probe_vid / 2}]" \
        ".control" \
        "set num_threads=1" \
        "tran 1p 20.6n 19.9n 1p" \
        "let half = v(vdd)\[0\]/2" \
        "meas tran t_clk when v(clk)=\$&half rise=1" \
        "meas tran t_clk1 when v(xdut.clk1)=\$&half rise=1" \
        "wrdata probe.txt [lmap node $nodes {string cat v( $node )}]" \
        ".endc" \
        ".end"
    return $lines
}

proc size::read_waves {path} {
    variable nodes
    if {![file readable $path]} {
        error "probe waveform $path is missing"
    }
    set channel [open $path]
    set waves [dict create time {}]
    foreach node $nodes {
        dict set waves $node {}
    }
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2 * [llength $nodes]} {
            close $channel
            error "$path: line with [llength $line] columns, expected [expr {2 * [llength $nodes]}]"
        }
        dict lappend waves time [lindex $line 0]
        foreach node $nodes {value} [lmap {time value} $line {set value}] {
            dict lappend waves $node $value
        }
    }
    close $channel
    if {[llength [dict get $waves time]] < 2} {
        error "$path holds no waveform"
    }
    return $waves
}

# First time after start at which the wave crosses level in the given direction
proc size::crossing_time {times values level direction {start -1e99}} {
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $start} {
            if {($direction eq "fall" && $previous_value > $level && $value <= $level)
                || ($direction eq "rise" && $previous_value < $level && $value >= $level)} {
                return [expr {$previous_time + ($level - $previous_value)
                    * ($time - $previous_time) / ($value - $previous_value)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    error "no $direction through $level after $start"
}

proc size::value_at {times values at} {
    set previous_time ""
    foreach time $times value $values {
        if {$time >= $at} {
            if {$previous_time eq "" || $time == $previous_time} {
                return $value
            }
            return [expr {$previous_value + ($value - $previous_value)
                * ($at - $previous_time) / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    error "time $at is past the end of the waveform"
}

proc size::bias_at {waves vdd at} {
    set bias [dict create VDD $vdd]
    foreach {node key} {xdut.clk1 CLK1 outp OUTP outn OUTN xdut.dp DP xdut.dn DN xdut.bp BP
                        xdut.bn BN xdut.x X} {
        dict set bias $key [value_at [dict get $waves time] [dict get $waves $node] $at]
    }
    return $bias
}

proc size::common_mode {waves} {
    return [lmap p [dict get $waves outp] n [dict get $waves outn] {expr {($p + $n) / 2}}]
}

# Single-device operating points

# Each device: name, type n or p, total width and length in um, fingers, and the drain, gate,
# source and bulk voltages. Returns name -> parameter -> value.
proc size::device_deck {corner devices} {
    variable models
    variable op_parameters
    set lines [header "size.tcl device operating points at $corner" $corner "" ""]
    set lines [lrange $lines 0 end-2]
    set prints {}
    foreach device $devices {
        lassign $device name type width length fingers drain gate source bulk
        set model [dict get $models $type]
        foreach terminal {d g s b} voltage [list $drain $gate $source $bulk] {
            lappend lines [format "V%s_%s %s_%s 0 %.6g" $name $terminal $name $terminal $voltage]
        }
        lappend lines [format "X%s %s_d %s_g %s_s %s_b %s w=%.4gu l=%.4gu ng=%d m=1" \
            $name $name $name $name $name $model $width $length $fingers]
        foreach parameter $op_parameters {
            lappend prints "let ${name}_$parameter = @n.x[string tolower $name].n$model\[$parameter\]" \
                "print ${name}_$parameter"
        }
    }
    return [concat $lines [list ".control" "set num_threads=1" "op"] $prints [list ".endc" ".end"]]
}

proc size::run_devices {folder corner devices} {
    variable collected
    variable op_parameters
    write_run $folder [device_deck $corner $devices]
    run_all [list $folder] 1 size::collect
    set figures [dict create]
    foreach figure [dict get $collected $folder] {
        dict set figures [dict get $figure name] [dict get $figure value]
    }
    set points [dict create]
    foreach device $devices {
        set name [lindex $device 0]
        foreach parameter $op_parameters {
            if {![dict exists $figures ${name}_$parameter]} {
                error "run $folder: no $parameter for $name"
            }
            set value [dict get $figures ${name}_$parameter]
            if {$parameter in {vth ids}} {
                set value [expr {abs($value)}]
            }
            dict set points $name $parameter $value
        }
    }
    return $points
}

proc size::device_entry {sizes name role type drain gate source bulk} {
    set fingers [dict get $sizes ${name}_nf]
    return [list $role $type [expr {[dict get $sizes ${name}_w] * $fingers}] \
        [dict get $sizes ${name}_l] $fingers $drain $gate $source $bulk]
}

proc size::aspect {sizes name} {
    return [expr {[dict get $sizes ${name}_w] * [dict get $sizes ${name}_nf] / double([dict get $sizes ${name}_l])}]
}

# Expressions of the paper

# (1) t0 = V_THN C_OUT / I_p, with the swing we measure over in place of V_THN
proc size::expression_1 {swing cout ip} {
    return [expr {$swing * $cout / $ip}]
}

# (7) g_m,eff = mu_n Cox (W/L)_n V_dsn + mu_p Cox (W/L)_p |V_dsp|
proc size::expression_7 {kn aspect_n vdsn kp aspect_p vdsp} {
    return [expr {$kn * $aspect_n * abs($vdsn) + $kp * $aspect_p * abs($vdsp)}]
}

# (8) g_m,eff = mu_p Cox (W/L)_p (|V_GSP| - V_THP)
proc size::expression_8 {kp aspect_p vgsp vthp} {
    return [expr {$kp * $aspect_p * (abs($vgsp) - abs($vthp))}]
}

# mu Cox from a triode point: gds at a small Vds is mu Cox (W/L) (|Vgs| - |Vth| - |Vds|)
proc size::mu_cox {point aspect vgs vds} {
    set overdrive [expr {abs($vgs) - [dict get $point vth] - abs($vds)}]
    if {$overdrive <= 0} {
        error "triode point below threshold (|Vgs| [format %.3g $vgs] V, Vth [format %.3g [dict get $point vth]] V)"
    }
    return [expr {[dict get $point gds] / ($aspect * $overdrive)}]
}

# (7) and its operating-point counterpart for both sides at one bias (node -> voltage)
proc size::latch_gm {sizes corner bias folder} {
    variable sides
    variable triode_vds
    set vdd [dict get $bias VDD]
    set devices {}
    dict for {side names} $sides {
        dict with names {
            set vd [dict get $bias $d]
            set vout [dict get $bias $out]
            set p_gate [dict get $bias $other_d]
            set n_gate [dict get $bias $other_out]
            lappend devices \
                [device_entry $sizes $pmos ${side}_pmos p $vout $p_gate $vdd $vdd] \
                [device_entry $sizes $pmos ${side}_pmos_triode p [expr {$vdd - $triode_vds}] $p_gate $vdd $vdd] \
                [device_entry $sizes $nmos ${side}_nmos n $vd $n_gate 0 0] \
                [device_entry $sizes $nmos ${side}_nmos_triode n $triode_vds $n_gate 0 0]
        }
    }
    set points [run_devices $folder $corner $devices]

    set result [dict create]
    dict for {side names} $sides {
        dict with names {
            set vd [dict get $bias $d]
            set vout [dict get $bias $out]
            set aspect_p [aspect $sizes $pmos]
            set aspect_n [aspect $sizes $nmos]
            set kp [mu_cox [dict get $points ${side}_pmos_triode] $aspect_p \
                [expr {$vdd - [dict get $bias $other_d]}] $triode_vds]
            set kn [mu_cox [dict get $points ${side}_nmos_triode] $aspect_n \
                [dict get $bias $other_out] $triode_vds]
            set vdsp [expr {$vdd - $vout}]
            dict set result $side [dict create kn $kn kp $kp aspect_n $aspect_n aspect_p $aspect_p \
                vdsn $vd vdsp $vdsp \
                expression_7 [expression_7 $kn $aspect_n $vd $kp $aspect_p $vdsp] \
                swapped_7 [expression_7 $kn $aspect_p $vd $kp $aspect_n $vdsp] \
                gm [expr {[dict get $points ${side}_pmos gm] + [dict get $points ${side}_nmos gm]}] \
                gds [expr {[dict get $points ${side}_pmos gds] + [dict get $points ${side}_nmos gds]}] \
                points [dict create pmos [dict get $points ${side}_pmos] nmos [dict get $points ${side}_nmos]]]
        }
    }
    return $result
}

# Probe of one candidate: t0 from the transient beside (1), and (7) and (8) beside their
# operating-point counterparts
proc size::probe {sizes netlist corner vcm folder} {
    variable sides
    variable load
    variable triode_vds
    set vdd [dict get [corner $corner] vdd]
    file mkdir $folder

    # Transient
    set transient [file join $folder transient]
    write_run $transient [probe_deck $netlist $corner $vcm]
    run_all [list $transient] 1 size::collect
    set waves [read_waves [file join $transient probe.txt]]
    set times [dict get $waves time]
    set t_clk [crossing_time $times [dict get $waves clk] [expr {$vdd / 2}] rise]
    set t_clk1 [crossing_time $times [dict get $waves xdut.clk1] [expr {$vdd / 2}] rise $t_clk]
    set t_on [crossing_time $times [dict get $waves xdut.clk1] [expr {0.9 * $vdd}] rise $t_clk]
    set reset_bias [bias_at $waves $vdd [lindex $times 0]]
    set start_bias [bias_at $waves $vdd $t_clk1]

    # Threshold of the NMOS latch device in reset
    set names [dict get $sides p]
    set points [run_devices [file join $folder reset] $corner [list \
        [device_entry $sizes [dict get $names nmos] vthn n [dict get $reset_bias DP] [dict get $reset_bias OUTN] 0 0]]]
    set vthn [dict get $points vthn vth]

    # Output common mode a quarter and half of V_THN below VDD
    set common [common_mode $waves]
    set t_mid [crossing_time $times $common [expr {$vdd - $vthn / 4}] fall $t_clk1]
    set t_end [crossing_time $times $common [expr {$vdd - $vthn / 2}] fall $t_clk1]
    set middle_bias [bias_at $waves $vdd $t_mid]
    if {$t_end <= $t_on} {
        error "the output common mode fell by V_THN/2 before CLK1 reached 0.9 VDD, so t0 is not defined ($transient)"
    }

    # Currents and capacitance of each output halfway through t0
    set devices {}
    dict for {side names} $sides {
        dict with names {
            lappend devices \
                [device_entry $sizes $pmos ${side}_pmos p [dict get $middle_bias $out] [dict get $middle_bias $other_d] $vdd $vdd] \
                [device_entry $sizes $switch ${side}_switch n [dict get $middle_bias $out] [dict get $middle_bias CLK1] [dict get $middle_bias $d] 0] \
                [device_entry $sizes $nmos ${side}_nmos n [dict get $middle_bias $d] [dict get $middle_bias $other_out] 0 0] \
                [device_entry $sizes $reset ${side}_reset n [dict get $middle_bias $d] [dict get $middle_bias $b] 0 0]
        }
    }
    # Conventional latch: M0 in saturation with the gate it sees when CLK1 rises
    set gate [dict get $start_bias DN]
    lappend devices \
        [device_entry $sizes M0 conventional p [expr {$vthn / 2}] $gate $vdd $vdd] \
        [device_entry $sizes M0 conventional_triode p [expr {$vdd - $triode_vds}] $gate $vdd $vdd]
    set points [run_devices [file join $folder middle] $corner $devices]

    set t0 {}
    dict for {side names} $sides {
        set other [expr {$side eq "p" ? "n" : "p"}]
        set ip [expr {[dict get $points ${side}_switch ids] - [dict get $points ${side}_pmos ids]}]
        set cout $load
        foreach device [list ${side}_pmos ${side}_switch] {
            dict with points $device {
                set cout [expr {$cout + $cdd + $cjd + $cgdol}]
            }
        }
        # Gate of the opposite NMOS latch device
        dict with points ${other}_nmos {
            set cout [expr {$cout + $cgg + $cgsol + $cgdol}]
        }
        dict set t0 $side [dict create ip $ip cout $cout expression_1 [expression_1 [expr {$vthn / 2}] $cout $ip]]
    }

    set aspect_p [aspect $sizes M0]
    set kp [mu_cox [dict get $points conventional_triode] $aspect_p [expr {$vdd - $gate}] $triode_vds]
    set conventional [dict create kp $kp vgsp [expr {$vdd - $gate}] \
        vthp [dict get $points conventional vth] \
        expression_8 [expression_8 $kp $aspect_p [expr {$vdd - $gate}] [dict get $points conventional vth]] \
        gm [dict get $points conventional gm]]

    set latch [latch_gm $sizes $corner $middle_bias [file join $folder latch]]

    return [dict create corner $corner vcm $vcm vdd $vdd t_clk $t_clk t_clk1 $t_clk1 t_on $t_on \
        t_mid $t_mid t_end $t_end vthn $vthn reset $reset_bias start $start_bias middle $middle_bias \
        t0 $t0 latch $latch conventional $conventional]
}
