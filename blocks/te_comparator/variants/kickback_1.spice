* Replica of the input pair on each pin, on a node KC that rises and falls with CLK
*.net KC
XMK0 KC INP KC VSS sg13_lv_nmos like=XM8 m=1
XMK1 KC INN KC VSS sg13_lv_nmos like=XM9 m=1

* slow rise in evaluation
XMK2 KC CLKB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

* fall at reset, started by CLK itself and finished once CLKB is high
XMK3 KC CLK VSS VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMK4 KC CLKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
