v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {B precharge} 420 -920 0 0 0.3 0.3 {}
T {PMOS latch} 420 -720 0 0 0.3 0.3 {}
T {switches} 420 -520 0 0 0.3 0.3 {}
T {NMOS latch} 420 -320 0 0 0.3 0.3 {}
T {D reset} 420 -120 0 0 0.3 0.3 {}
T {input pair} 420 80 0 0 0.3 0.3 {}
T {tail M10-11, one device of M10_nf fingers,
drawn as two halves on the axis} 560 280 0 0 0.3 0.3 {}
T {CLK1 generator} -160 -480 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -350 0 0 {name=p2 lab=INP}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=INN}
C {opin.sym} -300 -200 0 0 {name=p4 lab=OUTP}
C {opin.sym} -300 -150 0 0 {name=p5 lab=OUTN}
C {iopin.sym} -400 -500 0 1 {name=p6 lab=VDD}
C {iopin.sym} -400 -450 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -900 0 0 {name=M12 l="tcleval([set te_comparator::M12_l]u)" w="tcleval([format %.4g [expr $te_comparator::M12_w*$te_comparator::M12_nf]]u)" ng="tcleval($te_comparator::M12_nf)" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -930 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 280 -900 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 320 -870 0 1 {name=l3 lab=BP}
C {lab_pin.sym} 320 -900 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -900 0 1 {name=M13 l="tcleval([set te_comparator::M13_l]u)" w="tcleval([format %.4g [expr $te_comparator::M13_w*$te_comparator::M13_nf]]u)" ng="tcleval($te_comparator::M13_nf)" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -930 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 720 -900 0 1 {name=l6 lab=CLK}
C {lab_pin.sym} 680 -870 0 0 {name=l7 lab=BN}
C {lab_pin.sym} 680 -900 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -700 0 0 {name=M0 l="tcleval([set te_comparator::M0_l]u)" w="tcleval([format %.4g [expr $te_comparator::M0_w*$te_comparator::M0_nf]]u)" ng="tcleval($te_comparator::M0_nf)" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -730 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -700 0 0 {name=l10 lab=DN}
C {lab_pin.sym} 320 -670 0 1 {name=l11 lab=OUTP}
C {lab_pin.sym} 320 -700 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -700 0 1 {name=M1 l="tcleval([set te_comparator::M1_l]u)" w="tcleval([format %.4g [expr $te_comparator::M1_w*$te_comparator::M1_nf]]u)" ng="tcleval($te_comparator::M1_nf)" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -730 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 720 -700 0 1 {name=l14 lab=DP}
C {lab_pin.sym} 680 -670 0 0 {name=l15 lab=OUTN}
C {lab_pin.sym} 680 -700 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -500 0 0 {name=M2 l="tcleval([set te_comparator::M2_l]u)" w="tcleval([format %.4g [expr $te_comparator::M2_w*$te_comparator::M2_nf]]u)" ng="tcleval($te_comparator::M2_nf)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -530 0 1 {name=l17 lab=OUTP}
C {lab_pin.sym} 280 -500 0 0 {name=l18 lab=CLK1}
C {lab_pin.sym} 320 -470 0 1 {name=l19 lab=DP}
C {lab_pin.sym} 320 -500 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -500 0 1 {name=M3 l="tcleval([set te_comparator::M3_l]u)" w="tcleval([format %.4g [expr $te_comparator::M3_w*$te_comparator::M3_nf]]u)" ng="tcleval($te_comparator::M3_nf)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -530 0 0 {name=l21 lab=OUTN}
C {lab_pin.sym} 720 -500 0 1 {name=l22 lab=CLK1}
C {lab_pin.sym} 680 -470 0 0 {name=l23 lab=DN}
C {lab_pin.sym} 680 -500 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=M4 l="tcleval([set te_comparator::M4_l]u)" w="tcleval([format %.4g [expr $te_comparator::M4_w*$te_comparator::M4_nf]]u)" ng="tcleval($te_comparator::M4_nf)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l25 lab=DP}
C {lab_pin.sym} 280 -300 0 0 {name=l26 lab=OUTN}
C {lab_pin.sym} 320 -270 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 320 -300 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 1 {name=M5 l="tcleval([set te_comparator::M5_l]u)" w="tcleval([format %.4g [expr $te_comparator::M5_w*$te_comparator::M5_nf]]u)" ng="tcleval($te_comparator::M5_nf)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -330 0 0 {name=l29 lab=DN}
C {lab_pin.sym} 720 -300 0 1 {name=l30 lab=OUTP}
C {lab_pin.sym} 680 -270 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 680 -300 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M7 l="tcleval([set te_comparator::M7_l]u)" w="tcleval([format %.4g [expr $te_comparator::M7_w*$te_comparator::M7_nf]]u)" ng="tcleval($te_comparator::M7_nf)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l33 lab=DP}
C {lab_pin.sym} 280 -100 0 0 {name=l34 lab=BP}
C {lab_pin.sym} 320 -70 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 320 -100 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 1 {name=M6 l="tcleval([set te_comparator::M6_l]u)" w="tcleval([format %.4g [expr $te_comparator::M6_w*$te_comparator::M6_nf]]u)" ng="tcleval($te_comparator::M6_nf)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -130 0 0 {name=l37 lab=DN}
C {lab_pin.sym} 720 -100 0 1 {name=l38 lab=BN}
C {lab_pin.sym} 680 -70 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 680 -100 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M8 l="tcleval([set te_comparator::M8_l]u)" w="tcleval([format %.4g [expr $te_comparator::M8_w*$te_comparator::M8_nf]]u)" ng="tcleval($te_comparator::M8_nf)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l41 lab=BP}
C {lab_pin.sym} 280 100 0 0 {name=l42 lab=INP}
C {lab_pin.sym} 320 130 0 1 {name=l43 lab=X}
C {lab_pin.sym} 320 100 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 1 {name=M9 l="tcleval([set te_comparator::M9_l]u)" w="tcleval([format %.4g [expr $te_comparator::M9_w*$te_comparator::M9_nf]]u)" ng="tcleval($te_comparator::M9_nf)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 70 0 0 {name=l45 lab=BN}
C {lab_pin.sym} 720 100 0 1 {name=l46 lab=INN}
C {lab_pin.sym} 680 130 0 0 {name=l47 lab=X}
C {lab_pin.sym} 680 100 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=M10 l="tcleval([set te_comparator::M10_l]u)" w="tcleval([format %.4g [expr $te_comparator::M10_w*$te_comparator::M10_nf]]u)" ng="tcleval($te_comparator::M10_nf)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l49 lab=X}
C {lab_pin.sym} 480 300 0 0 {name=l50 lab=CLK}
C {lab_pin.sym} 520 330 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 520 300 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -400 0 0 {name=MD1 l="tcleval([set te_comparator::MD1_l]u)" w="tcleval([format %.4g [expr $te_comparator::MD1_w*$te_comparator::MD1_nf]]u)" ng="tcleval($te_comparator::MD1_nf)" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -430 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} -120 -400 0 0 {name=l58 lab=CLK}
C {lab_pin.sym} -80 -370 0 1 {name=l59 lab=CLKB}
C {lab_pin.sym} -80 -400 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -250 0 0 {name=MD0 l="tcleval([set te_comparator::MD0_l]u)" w="tcleval([format %.4g [expr $te_comparator::MD0_w*$te_comparator::MD0_nf]]u)" ng="tcleval($te_comparator::MD0_nf)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -280 0 1 {name=l61 lab=CLKB}
C {lab_pin.sym} -120 -250 0 0 {name=l62 lab=CLK}
C {lab_pin.sym} -80 -220 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} -80 -250 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -400 0 0 {name=MD3 l="tcleval([set te_comparator::MD3_l]u)" w="tcleval([format %.4g [expr $te_comparator::MD3_w*$te_comparator::MD3_nf]]u)" ng="tcleval($te_comparator::MD3_nf)" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -430 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 80 -400 0 0 {name=l66 lab=CLKB}
C {lab_pin.sym} 120 -370 0 1 {name=l67 lab=CLK1}
C {lab_pin.sym} 120 -400 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -250 0 0 {name=MD2 l="tcleval([set te_comparator::MD2_l]u)" w="tcleval([format %.4g [expr $te_comparator::MD2_w*$te_comparator::MD2_nf]]u)" ng="tcleval($te_comparator::MD2_nf)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -280 0 1 {name=l69 lab=CLK1}
C {lab_pin.sym} 80 -250 0 0 {name=l70 lab=CLKB}
C {lab_pin.sym} 120 -220 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 120 -250 0 1 {name=l72 lab=VSS}
