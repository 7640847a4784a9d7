v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Latch transconductance over one comparison} -340 -560 0 0 0.4 0.4 {}
T {One decision at Vid = +2 mV and Vcm = 1.1 V: CLKIN rises once at 20 ns and stays high.
From 19.9 ns to 21 ns, gm_eff.txt holds VDD, CLK, CLK1, the outputs, the latch and B nodes,
and the gm, gds, gmb, current, terminal voltages, threshold, orientation and capacitances
of M0 to M9 of xdut. checks/gm_eff.py reads it.} -340 -500 0 0 0.25 0.25 {}
C {blocks/te_comparator/te_comparator.sym} 400 -200 0 0 {name=xdut}
C {lab_pin.sym} 400 -300 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 400 -100 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 300 -240 0 0 {name=l3 lab=INP}
C {lab_pin.sym} 300 -200 0 0 {name=l4 lab=INN}
C {lab_pin.sym} 300 -160 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 500 -220 0 1 {name=l6 lab=OUTP}
C {lab_pin.sym} 500 -180 0 1 {name=l7 lab=OUTN}
C {capa.sym} 600 -150 0 0 {name=Coutp value=20f m=1}
C {lab_pin.sym} 600 -180 0 0 {name=l8 lab=OUTP}
C {lab_pin.sym} 600 -120 0 0 {name=l9 lab=VSS}
C {capa.sym} 700 -150 0 0 {name=Coutn value=20f m=1}
C {lab_pin.sym} 700 -180 0 0 {name=l10 lab=OUTN}
C {lab_pin.sym} 700 -120 0 0 {name=l11 lab=VSS}
C {vsource.sym} -300 -150 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -300 -180 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} -300 -120 0 0 {name=l13 lab=VSS}
C {vsource.sym} -200 -150 0 0 {name=Vss value=0 savecurrent=false}
C {lab_pin.sym} -200 -180 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -200 -120 0 0 {name=l15 lab=0}
C {vsource.sym} -100 -150 0 0 {name=Vddclk value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -100 -180 0 0 {name=l16 lab=VDDCLK}
C {lab_pin.sym} -100 -120 0 0 {name=l17 lab=VSS}
C {vsource.sym} -300 0 0 0 {name=Vclk value="pwl(0 0 20n 0 20.02n \{vdd\})" savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=l18 lab=CLKIN}
C {lab_pin.sym} -300 30 0 0 {name=l19 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_4.sym} -160 -30 0 0 {name=xclk1 VDD=VDDCLK VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -200 -30 0 0 {name=l20 lab=CLKIN}
C {lab_pin.sym} -120 -30 0 1 {name=l21 lab=CLKB}
C {sg13g2_stdcells/sg13g2_inv_4.sym} -20 -30 0 0 {name=xclk2 VDD=VDDCLK VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 -30 0 0 {name=l22 lab=CLKB}
C {lab_pin.sym} 20 -30 0 1 {name=l23 lab=CLKDRV}
C {ammeter.sym} 100 0 3 0 {name=Vclkpin savecurrent=false}
C {lab_pin.sym} 70 0 0 0 {name=l24 lab=CLKDRV}
C {lab_pin.sym} 130 0 0 1 {name=l25 lab=CLK}
C {vsource.sym} -300 150 0 0 {name=Vcm value=\{vcm\} savecurrent=false}
C {lab_pin.sym} -300 120 0 0 {name=l26 lab=CM}
C {lab_pin.sym} -300 180 0 0 {name=l27 lab=VSS}
C {vsource.sym} -200 150 0 0 {name=Vid value=\{vid\} savecurrent=false}
C {lab_pin.sym} -200 120 0 0 {name=l28 lab=VID}
C {lab_pin.sym} -200 180 0 0 {name=l29 lab=VSS}
C {vcvs.sym} -60 150 0 0 {name=Einp value=0.5}
C {lab_pin.sym} -60 120 0 0 {name=l30 lab=INP}
C {lab_pin.sym} -60 180 0 0 {name=l31 lab=CM}
C {lab_pin.sym} -100 130 0 0 {name=l32 lab=VID}
C {lab_pin.sym} -100 170 0 0 {name=l33 lab=VSS}
C {vcvs.sym} 60 150 0 0 {name=Einn value=-0.5}
C {lab_pin.sym} 60 120 0 0 {name=l34 lab=INN}
C {lab_pin.sym} 60 180 0 0 {name=l35 lab=CM}
C {lab_pin.sym} 20 130 0 0 {name=l36 lab=VID}
C {lab_pin.sym} 20 170 0 0 {name=l37 lab=VSS}
C {devices/code_shown.sym} 900 -560 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value=".lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.param vdd=1.2
"}
C {devices/code_shown.sym} 900 -420 0 0 {name=NGSPICE only_toplevel=true
value="
.param vcm=1.1 vid=2m
.options seed=1
* output difference size, bench only
Bdout DOUT 0 V=abs(V(OUTP)-V(OUTN))
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let half = v(vdd)/2
* M4-5 and the latch nodes differ between the two comparators, and saving a vector that does
* not exist is an error. The reset state tells them apart: the TE comparator holds OUTP high,
* the double-tail comparator holds it low.
let reset_high = v(outp) gt half
* a vector lives in the plot of its analysis, so the reset state is kept as a string
set reset_text = $&reset_high
set columns = ( v(vdd) v(clk) v(xdut.clk1) v(outp) v(outn) v(xdut.bp) v(xdut.bn) )
if reset_high
  set columns = ( $columns v(xdut.dp) v(xdut.dn) )
  set nmos = ( xm2 xm3 xm4 xm5 xm6 xm7 xm8 xm9 )
  set pmos = ( xm0 xm1 )
else
  set columns = ( $columns v(xdut.t) )
  set nmos = ( xm2 xm3 xm6 xm7 xm8 xm9 )
  set pmos = ( xm0 xm1 xm4 xm5 )
end
* operating point of each device, in PSP's own drain-source orientation (sdint)
set quantities = ( gm gds gmb ids vds vgs vsb vth sdint cdd cdg cds cgd cgg cgs csd csg css cgdol cgsol cjd cjs )
foreach device $pmos
  foreach quantity $quantities
    set columns = ( $columns @n.xdut.\{$device\}.nsg13_lv_pmos[\{$quantity\}] )
  end
end
foreach device $nmos
  foreach quantity $quantities
    set columns = ( $columns @n.xdut.\{$device\}.nsg13_lv_nmos[\{$quantity\}] )
  end
end
save $columns v(dout)
* The 1 ps step limit keeps about 40 points in the fit window of checks/gm_eff.py.
tran 1p 21n 19.9n 1p
let reset_high = $reset_text
let half = v(vdd)[0]/2
meas tran t_clk when v(clk)=$&half rise=1
* no decision inside the record gives the record's end, without a failed measure
let decided = vecmax(v(dout)) gt half
let t_decision = time[length(time)-1]
if decided
  meas tran t_decision when v(dout)=$&half rise=1
end
let delay_ps = (t_decision - t_clk)*1e12
let vdiff_end_mv = (v(outp)[length(v(outp))-1] - v(outn)[length(v(outn))-1])*1e3
let rows = length(time)
print reset_high decided delay_ps vdiff_end_mv rows
wrdata gm_eff.txt $columns
.endc
"}
