* Second tail that turns itself off once both B nodes have fallen
*.net TAIL

* clocked switch
XMK0 X CLK TAIL VSS sg13_lv_nmos w=0.6u l=0.13u ng=2 m=1

* On while either B is high, so X and B come to rest near the M6-7 threshold
* instead of at ground. M10 is cut to a bleed in kickback_3.sizes.tcl.
XMK1 TAIL BP VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=2 m=1
XMK2 TAIL BN VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=2 m=1
