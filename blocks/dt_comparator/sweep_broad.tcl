# First sweep of the double-tail comparator, from the start point tests/cases/size/dt_start.tcl:
#   tclsh blocks/te_comparator/size.tcl --cell dt_comparator --start tests/cases/size/dt_start.tcl \
#       --sweep blocks/dt_comparator/sweep_broad.tcl --out OUT --report REPORT --jobs 6
# It follows a first look at tt_1v20_27 only, from the same start with --corners tt_1v20_27
# --benches transient,offset --no-split over M0_w {1.2 2.4}, M0_l {0.13 0.26} and M8_w {0.5 1.0 2.0}.
# There M0-1 against M8-9 set the offset more than the pair did: 15.2 mV at the start (M8-9 at
# 0.5 um) and 6.18 mV with M8-9 at 2 um. M0-1 at L = 0.26 um took the delay from 369 to 620 ps at
# the start's widths, so L stays at 0.13 um.
set sweep {
    M0_w {2.4 3.6}
    M2_w {0.6 1.2}
    M8_w {1.5 2.0}
    M11_nf {2 4}
    M6_nf {6 8}
}
