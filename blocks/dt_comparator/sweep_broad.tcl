# First sweep of the double-tail comparator, from the start point tests/cases/size/dt_start.tcl:
#   tclsh blocks/te_comparator/size.tcl --cell dt_comparator --start tests/cases/size/dt_start.tcl \
#       --sweep blocks/dt_comparator/sweep_broad.tcl --out OUT --report REPORT --jobs 6
# A first look at tt (M0-1 at 1.2 and 2.4 um, L 0.13 and 0.26 um, M8-9 at 0.5 to 2 um) showed the
# offset set by M0-1 against M8-9 more than by the pair: 15.2 mV with M8-9 at 0.5 um, 6.2 mV at
# 2 um. A longer M0-1 nearly doubled the delay, so L stays at 0.13 um.
set sweep {
    M0_w {2.4 3.6}
    M2_w {0.6 1.2}
    M8_w {1.5 2.0}
    M11_nf {2 4}
    M6_nf {6 8}
}
