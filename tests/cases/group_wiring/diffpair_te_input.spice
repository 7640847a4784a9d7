* diffpair_te_input in the form of an R and C extraction, with made-up capacitors
.subckt diffpair_te_input DA DB GA GB S B
X0 DA__1 GA S__1 B sg13_lv_nmos w=0.75u l=0.2u
X1 DB__1 GB S__2 B sg13_lv_nmos w=0.75u l=0.2u
Cw0 DA__1 S__1 1.0e-15
Cw1 DB__1 S__2 1.5e-15
Cw2 DA DB 0.5e-15
Cw3 GA B 2e-15
.ends diffpair_te_input
