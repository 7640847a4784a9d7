#--------------------------------------------------------------
# CACE datasheet of the transconductance-enhanced comparator
#--------------------------------------------------------------
# The templates are made by make from benches/*.sch (cace/derive.tcl), so each bench is kept once.

name:           te_comparator
description:    Two-stage dynamic comparator with a transconductance-enhanced latch, sg13_lv devices at 1.2 V
PDK:            ihp-sg13g2

cace_format:    5.2

paths:
  root:         ..
  schematic:    build/cace/schematic
  netlist:      build/cace/netlist
  templates:    build/cace/templates
  scripts:      cace/scripts
  runs:         build/cace/runs

pins:
  VDD:
    description: Supply
    type: power
    direction: inout
    Vmin: 1.08
    Vmax: 1.32
  VSS:
    description: Ground
    type: ground
    direction: inout
  CLK:
    description: Clock, evaluation while high, 500 MHz
    type: digital
    direction: input
  INP:
    description: Positive input
    type: signal
    direction: input
  INN:
    description: Negative input
    type: signal
    direction: input
  OUTP:
    description: Positive output, high in reset, 20 fF load
    type: digital
    direction: output
  OUTN:
    description: Negative output, high in reset, 20 fF load
    type: digital
    direction: output

default_conditions:
  corner:
    description: cornerMOSlv process corner
    display: Corner
    enumerate: [tt, ss, ff, sf, fs]
  vdd:
    description: Supply voltage
    display: VDD
    unit: V
    enumerate: [1.08, 1.2, 1.32]
  temperature:
    description: Junction temperature
    display: Temp
    unit: °C
    enumerate: [-40, 27, 125]

parameters:
  delay:
    display: Delay
    description: CLK rising through VDD/2 to |V(OUTP) - V(OUTN)| = VDD/2 at Vid = +50 mV and -50 mV, the worst of the cycles at each Vcm, Vcm from 0.7 V to VDD - 0.1 V in five steps
    spec:
      delay:
        display: Delay
        unit: ps
        maximum:
          value: 350
      sign:
        display: Sign at 2 mV
        description: (V(OUTP) - V(OUTN)) * sign(Vid) / VDD at the end of evaluation, Vid = +2 mV and -2 mV, each after a 50 mV decision of the other sign
        minimum:
          value: 0.5
      energy:
        display: Energy (fJ)
        maximum:
          value: any
      t_window:
        display: CLK1 window
        unit: ps
        minimum:
          value: any
    tool:
      ngspice:
        template: transient.sch
        format: ascii
        suffix: .data
        variables: [vcm, delay, sign, energy, energy_clk, t_window, b_diff]
    conditions:
      vcm_points:
        display: Vcm points
        enumerate: [5]

  energy:
    display: Energy
    description: Energy drawn from VDD per comparison, averaged over alternating decisions at Vid = +50 mV and -50 mV, the worst over Vcm from 0.7 V to 1.1 V, at tt, 1.2 V and 27 °C
    spec:
      energy:
        display: Energy (fJ)
        maximum:
          value: 150
      energy_clk:
        display: CLK pin energy (fJ)
        maximum:
          value: any
    tool:
      ngspice:
        template: transient.sch
        format: ascii
        suffix: .data
        variables: [vcm, delay, sign, energy, energy_clk, t_window, b_diff]
    conditions:
      corner:
        enumerate: [tt]
      vdd:
        enumerate: [1.2]
      temperature:
        enumerate: [27]
      vcm_points:
        display: Vcm points
        enumerate: [5]

  offset:
    display: Offset
    description: Input offset at Vcm = 1.1 V, one bisection of Vid in each of 30 fixed-seed mismatch samples (seeds 1 to 30)
    spec:
      offset_sigma:
        display: Offset sigma
        unit: mV
        maximum:
          value: 8
      offset_mean:
        display: Offset mean
        unit: mV
        typical:
          value: any
      offset_low:
        display: Mean - 3 sigma
        unit: mV
        minimum:
          value: -24
      offset_high:
        display: Mean + 3 sigma
        unit: mV
        maximum:
          value: 24
    tool:
      ngspice:
        template: offset.sch
        collate: iterations
        format: ascii
        suffix: .data
        variables: [offset]
        script: offset_stats.py
        script_variables: [offset_sigma, offset_mean, offset_low, offset_high]
    conditions:
      iterations:
        display: Mismatch seed
        minimum: 1
        maximum: 30
        step: linear
        stepsize: 1
      vcm:
        display: Vcm
        unit: V
        enumerate: [1.1]

  kickback:
    display: Kickback
    description: Peak |V(pin) - V(source)| at either input behind 1 kOhm with 100 fF on the pin, every cycle from the first after 20 ns of clock low, Vid = +/-2 mV and +/-50 mV, Vcm from 0.7 V to VDD - 0.1 V in three steps
    spec:
      kickback:
        display: Kickback
        unit: mV
        maximum:
          value: 10
      kickback_diff:
        display: Differential kickback
        unit: mV
        maximum:
          value: any
    tool:
      ngspice:
        template: kickback.sch
        format: ascii
        suffix: .data
        variables: [vcm, kickback, kickback_diff]
    conditions:
      vcm_points:
        display: Vcm points
        enumerate: [3]

  common_mode_range:
    display: Common-mode range
    description: The lowest and highest Vcm of the longest run of search points from 0.3 V to VDD at which the delay is 350 ps or less and the sign at +/-2 mV is 0.5 or more; the highest is given as its distance below VDD
    spec:
      cmr_low:
        display: Lowest Vcm
        unit: V
        maximum:
          value: 0.7
      cmr_headroom:
        display: VDD - highest Vcm
        unit: V
        maximum:
          value: 0.1
      cmr_high:
        display: Highest Vcm
        unit: V
        typical:
          value: any
    tool:
      ngspice:
        template: transient.sch
        format: ascii
        suffix: .data
        variables: [vcm, delay, sign, null, null, null, null]
        script: common_mode_range.py
        script_variables: [cmr_low, cmr_high, cmr_headroom]
    conditions:
      vcm_low:
        display: Lowest Vcm searched
        unit: V
        enumerate: [0.3]
      vcm_top:
        display: VDD - highest Vcm searched
        unit: V
        enumerate: [0]
      vcm_points:
        display: Vcm points
        enumerate: [19]

  leakage:
    display: Supply current, clock low
    description: VDD current with CLK held low, inputs at Vcm from 0.7 V to VDD - 0.1 V in three steps and Vid = +/-50 mV, the limit at ff and 125 °C
    spec:
      idd:
        display: IDD, CLK low
        unit: µA
        maximum:
          value: 1
    tool:
      ngspice:
        template: leakage.sch
        format: ascii
        suffix: .data
        variables: [vcm, idd, idd_clk_high]
    conditions:
      corner:
        enumerate: [ff]
      vdd:
        enumerate: [1.08, 1.32]
      temperature:
        enumerate: [125]
      vcm_points:
        display: Vcm points
        enumerate: [3]

  supply_current:
    display: Supply current over the range
    description: VDD current with CLK held low, and held high after one rising edge, the decision held in the latch; printed at every condition
    spec:
      idd:
        display: IDD, CLK low
        unit: µA
        maximum:
          value: any
      idd_clk_high:
        display: IDD, CLK high
        unit: µA
        maximum:
          value: any
    tool:
      ngspice:
        template: leakage.sch
        format: ascii
        suffix: .data
        variables: [vcm, idd, idd_clk_high]
    conditions:
      vcm_points:
        display: Vcm points
        enumerate: [3]
