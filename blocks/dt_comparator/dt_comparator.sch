v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by blocks/dt_comparator/schematic.sh: do not edit} -400 -1200 0 0 0.3 0.3 {}
T {latch tail M11} 580 -1120 0 0 0.3 0.3 {}
T {PMOS latch M0-1} 420 -920 0 0 0.3 0.3 {}
T {NMOS latch M2-3} 420 -720 0 0 0.3 0.3 {}
T {output reset M8-9} 420 -520 0 0 0.3 0.3 {}
T {B precharge M4-5} 420 -320 0 0 0.3 0.3 {}
T {input pair M6-7} 420 -120 0 0 0.3 0.3 {}
T {tail M10} 560 80 0 0 0.3 0.3 {}
T {CLK1, the latch clock: CLK inverted} -160 -480 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -350 0 0 {name=p2 lab=INP}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=INN}
C {opin.sym} -300 -200 0 0 {name=p4 lab=OUTP}
C {opin.sym} -300 -150 0 0 {name=p5 lab=OUTN}
C {iopin.sym} -400 -500 0 1 {name=p6 lab=VDD}
C {iopin.sym} -400 -450 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -1100 0 0 {name=M11 l="tcleval([set dt_comparator::M11_l]u)" w="tcleval([format %.4g [expr $dt_comparator::M11_w*$dt_comparator::M11_nf]]u)" ng="tcleval($dt_comparator::M11_nf)" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -1130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 480 -1100 0 0 {name=l2 lab=CLK1}
C {lab_pin.sym} 520 -1070 0 1 {name=l3 lab=T}
C {lab_pin.sym} 520 -1100 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -900 0 0 {name=M0 l="tcleval([set dt_comparator::M0_l]u)" w="tcleval([format %.4g [expr $dt_comparator::M0_w*$dt_comparator::M0_nf]]u)" ng="tcleval($dt_comparator::M0_nf)" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -930 0 1 {name=l5 lab=T}
C {lab_pin.sym} 280 -900 0 0 {name=l6 lab=OUTN}
C {lab_pin.sym} 320 -870 0 1 {name=l7 lab=OUTP}
C {lab_pin.sym} 320 -900 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -900 0 1 {name=M1 l="tcleval([set dt_comparator::M1_l]u)" w="tcleval([format %.4g [expr $dt_comparator::M1_w*$dt_comparator::M1_nf]]u)" ng="tcleval($dt_comparator::M1_nf)" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -930 0 0 {name=l9 lab=T}
C {lab_pin.sym} 720 -900 0 1 {name=l10 lab=OUTP}
C {lab_pin.sym} 680 -870 0 0 {name=l11 lab=OUTN}
C {lab_pin.sym} 680 -900 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -700 0 0 {name=M2 l="tcleval([set dt_comparator::M2_l]u)" w="tcleval([format %.4g [expr $dt_comparator::M2_w*$dt_comparator::M2_nf]]u)" ng="tcleval($dt_comparator::M2_nf)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -730 0 1 {name=l13 lab=OUTP}
C {lab_pin.sym} 280 -700 0 0 {name=l14 lab=OUTN}
C {lab_pin.sym} 320 -670 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -700 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -700 0 1 {name=M3 l="tcleval([set dt_comparator::M3_l]u)" w="tcleval([format %.4g [expr $dt_comparator::M3_w*$dt_comparator::M3_nf]]u)" ng="tcleval($dt_comparator::M3_nf)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -730 0 0 {name=l17 lab=OUTN}
C {lab_pin.sym} 720 -700 0 1 {name=l18 lab=OUTP}
C {lab_pin.sym} 680 -670 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 680 -700 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -500 0 0 {name=M8 l="tcleval([set dt_comparator::M8_l]u)" w="tcleval([format %.4g [expr $dt_comparator::M8_w*$dt_comparator::M8_nf]]u)" ng="tcleval($dt_comparator::M8_nf)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -530 0 1 {name=l21 lab=OUTP}
C {lab_pin.sym} 280 -500 0 0 {name=l22 lab=BP}
C {lab_pin.sym} 320 -470 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 320 -500 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -500 0 1 {name=M9 l="tcleval([set dt_comparator::M9_l]u)" w="tcleval([format %.4g [expr $dt_comparator::M9_w*$dt_comparator::M9_nf]]u)" ng="tcleval($dt_comparator::M9_nf)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -530 0 0 {name=l25 lab=OUTN}
C {lab_pin.sym} 720 -500 0 1 {name=l26 lab=BN}
C {lab_pin.sym} 680 -470 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 680 -500 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M4 l="tcleval([set dt_comparator::M4_l]u)" w="tcleval([format %.4g [expr $dt_comparator::M4_w*$dt_comparator::M4_nf]]u)" ng="tcleval($dt_comparator::M4_nf)" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l30 lab=CLK}
C {lab_pin.sym} 320 -270 0 1 {name=l31 lab=BP}
C {lab_pin.sym} 320 -300 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 1 {name=M5 l="tcleval([set dt_comparator::M5_l]u)" w="tcleval([format %.4g [expr $dt_comparator::M5_w*$dt_comparator::M5_nf]]u)" ng="tcleval($dt_comparator::M5_nf)" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -330 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 720 -300 0 1 {name=l34 lab=CLK}
C {lab_pin.sym} 680 -270 0 0 {name=l35 lab=BN}
C {lab_pin.sym} 680 -300 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M6 l="tcleval([set dt_comparator::M6_l]u)" w="tcleval([format %.4g [expr $dt_comparator::M6_w*$dt_comparator::M6_nf]]u)" ng="tcleval($dt_comparator::M6_nf)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l37 lab=BP}
C {lab_pin.sym} 280 -100 0 0 {name=l38 lab=INP}
C {lab_pin.sym} 320 -70 0 1 {name=l39 lab=X}
C {lab_pin.sym} 320 -100 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 1 {name=M7 l="tcleval([set dt_comparator::M7_l]u)" w="tcleval([format %.4g [expr $dt_comparator::M7_w*$dt_comparator::M7_nf]]u)" ng="tcleval($dt_comparator::M7_nf)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -130 0 0 {name=l41 lab=BN}
C {lab_pin.sym} 720 -100 0 1 {name=l42 lab=INN}
C {lab_pin.sym} 680 -70 0 0 {name=l43 lab=X}
C {lab_pin.sym} 680 -100 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=M10 l="tcleval([set dt_comparator::M10_l]u)" w="tcleval([format %.4g [expr $dt_comparator::M10_w*$dt_comparator::M10_nf]]u)" ng="tcleval($dt_comparator::M10_nf)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l45 lab=X}
C {lab_pin.sym} 480 100 0 0 {name=l46 lab=CLK}
C {lab_pin.sym} 520 130 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 520 100 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -400 0 0 {name=MD1 l="tcleval([set dt_comparator::MD1_l]u)" w="tcleval([format %.4g [expr $dt_comparator::MD1_w*$dt_comparator::MD1_nf]]u)" ng="tcleval($dt_comparator::MD1_nf)" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -430 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -120 -400 0 0 {name=l50 lab=CLK}
C {lab_pin.sym} -80 -370 0 1 {name=l51 lab=CLK1}
C {lab_pin.sym} -80 -400 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -250 0 0 {name=MD0 l="tcleval([set dt_comparator::MD0_l]u)" w="tcleval([format %.4g [expr $dt_comparator::MD0_w*$dt_comparator::MD0_nf]]u)" ng="tcleval($dt_comparator::MD0_nf)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -280 0 1 {name=l53 lab=CLK1}
C {lab_pin.sym} -120 -250 0 0 {name=l54 lab=CLK}
C {lab_pin.sym} -80 -220 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} -80 -250 0 1 {name=l56 lab=VSS}
