# SG13G2 rules used by the generators, in um (areas in um2), each with its section of the SG13G2 Layout Rules
# The rule name after ;# (with run or width for the run or width above which the rule applies) is
# how tests/test_rules.py finds each value in the kit's own table.

namespace eval rules {
    # 5.1 NWell
    variable nw_pdiff_enc     0.31 ;# NW.c
    variable nw_ntap_enc      0.24 ;# NW.e

    # 5.5 Activ
    variable act_width        0.15 ;# Act.a
    variable act_space        0.21 ;# Act.b

    # 5.8 GatPoly
    variable gat_width        0.13 ;# Gat.a
    variable gat_endcap       0.18 ;# Gat.c
    variable gat_act_space    0.07 ;# Gat.d

    # 5.14 Cont
    variable cnt_width        0.16 ;# Cnt.a
    variable cnt_space        0.18 ;# Cnt.b
    variable cnt_act_enc      0.07 ;# Cnt.c
    variable cnt_gat_enc      0.07 ;# Cnt.d
    variable cnt_gat_act      0.14 ;# Cnt.e
    variable cnt_gate_space   0.11 ;# Cnt.f

    # 5.16 Metal1
    variable m1_space         0.18 ;# M1.b
    variable m1_cnt_endcap    0.05 ;# M1.c1
    variable m1_area          0.09 ;# M1.d
    variable m1_wide_space    0.22 ;# M1.e
    variable m1_wide_run      1.0 ;# M1.e run

    # 5.17 Metal2
    variable m2_width         0.20 ;# M2.a
    variable m2_space         0.21 ;# M2.b
    variable m2_v1_enc        0.005 ;# M2.c
    variable m2_v1_endcap     0.05 ;# M2.c1
    variable m2_area          0.144 ;# M2.d
    variable m2_wide_space    0.24 ;# M2.e
    variable m2_wide          0.39 ;# M2.e width

    # 5.17 Metal3, the same Metal(n) rules as Metal2
    variable m3_width         0.20 ;# M3.a
    variable m3_space         0.21 ;# M3.b
    variable m3_v2_enc        0.005 ;# M3.c
    variable m3_v2_endcap     0.05 ;# M3.c1
    variable m3_area          0.144 ;# M3.d

    # 5.19 Via1
    variable v1_width         0.19 ;# V1.a
    variable v1_m1_enc        0.01 ;# V1.c
    variable v1_m1_endcap     0.05 ;# V1.c1

    # 5.20 Via2
    variable v2_width         0.19 ;# V2.a
    variable v2_m2_enc        0.005 ;# V2.c
    variable v2_m2_endcap     0.05 ;# V2.c1
}
