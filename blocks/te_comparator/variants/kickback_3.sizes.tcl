# Cell sizes of kickback_3, read after sizes.tcl
namespace eval te_comparator {
    # weak bleed beside the tail in kickback_3.spice
    variable M10_w 0.15
    variable M10_l 2
    variable M10_nf 1

    # slower precharge of B
    variable M12_w 0.2
    variable M13_w 0.2
}
