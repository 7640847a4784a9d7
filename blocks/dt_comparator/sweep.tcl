# Sweep of the double-tail comparator for size.tcl --cell dt_comparator

# The chosen point of the sweep in sizing_sweep.md (32 candidates over M0-1 at 2.4 and 3.6 um,
# M2-3 at 0.6 and 1.2 um, M8-9 at 1.5 and 2 um, M11 in two or four fingers and the pair in six or
# eight) with M8-9 split into two fingers each, so that they can be drawn in ABBA, and M2-3 at
# 0.6 and 1.2 um. Split, M8-9 took the sign figure at 0.6 um below its 0.6 target.
set sweep {
    M0_w {3.6}
    M2_w {0.6 1.2}
    M8_w {0.75}
    M8_nf {2}
}

set follow {
    M1 M0
    M3 M2
    M5 M4
    M7 M6
    M9 M8
}

# Fingers of 0.30 um or more, which the MOS array draws with contacts on their own diffusion, and
# an even finger count for each device of M8-9 in ABBA
set require {
    {min($M0_w, $M2_w, $M4_w, $M6_w, $M8_w, $M10_w, $M11_w, $MD0_w, $MD1_w) >= 0.3}
    {$M8_nf % 2 == 0}
}
