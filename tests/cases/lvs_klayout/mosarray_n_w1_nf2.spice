* mosarray_n_w1_nf2 with MOSFET cards, which the PDK's KLayout LVS reads as devices
.subckt mosarray_n_w1_nf2 D G S B
MA1 D G S B sg13_lv_nmos w=1.0u l=0.13u
MA2 D G S B sg13_lv_nmos w=1.0u l=0.13u
.ends
