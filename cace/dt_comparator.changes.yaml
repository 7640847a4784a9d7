# CACE datasheet of the double-tail comparator: the TE comparator's (cace/te_comparator.yaml), whose
# parameters and conditions it keeps, with these keys replaced. make writes the whole datasheet into
# build/cace/dt_comparator/dt_comparator.yaml with cace/variant.py. The templates are made from the
# TE comparator's benches/*.sch with the double-tail symbol put in (cace/derive.tcl --cell).

name:           dt_comparator
description:    Double-tail dynamic comparator with separate tails for the input stage and the latch, sg13_lv devices at 1.2 V

paths:
  schematic:    build/cace/dt_comparator/schematic
  netlist:      build/cace/dt_comparator/netlist
  templates:    build/cace/dt_comparator/templates
  runs:         build/cace/dt_comparator/runs

pins:
  OUTP:
    description: Positive output, low in reset, 20 fF load
  OUTN:
    description: Negative output, low in reset, 20 fF load
