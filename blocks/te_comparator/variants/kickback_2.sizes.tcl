# Smaller input pair at a shorter length, read after sizes.tcl
namespace eval te_comparator {
    variable M8_w 0.6
    variable M8_l 0.15
    variable M9_w 0.6
    variable M9_l 0.15
}
