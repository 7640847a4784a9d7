* pair, in the form Magic's R and C extraction takes: pieces of a net named NET__*
.subckt pair DA DB S B
X0 DA__label0xt0 G S__label1xt0 B sg13_lv_nmos w=1u l=0.13u
Rw0 DA DA__label0xt0 18.2
Cw0 DA__label0xt0 S__label1xt0 1.5e-15
Cw1 DA S 0.5f
Cw2 DB__label2xt1 S 1e-15
Cw3 DA DA__label0xt0 9e-15
Cw4 DB B 0.25f
+
Cw5 B S 1e-16
.ends pair
