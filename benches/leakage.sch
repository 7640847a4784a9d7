v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VDD current with CLK held low, and held high after one rising edge} -340 -560 0 0 0.4 0.4 {}
T {Each Vcm runs with Vid = +50 mV and -50 mV. idd_ua comes from the operating point with CLK low.
idd_clk_high_ua is the mean over the last 100 ns of a 1 us hold after one rising edge at 1 ns, with
the decision held in the latch. At cold corners it still falls slowly, at the nA level.
The clock driver is on VDDCLK, so only the comparator's own current is counted.} -340 -500 0 0 0.25 0.25 {}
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
C {vsource.sym} -300 0 0 0 {name=Vclk value="pwl(0 0 1n 0 1.02n \{vdd\})" savecurrent=false}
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
.param vcm_low=0.7 vcm_top=0.1 vcm_points=3 vcm_step=0 vid_sign=1
.param vcm_high=\{vdd-vcm_top\}
.param vcm=\{vcm_low + vcm_step*(vcm_high-vcm_low)/max(vcm_points-1, 1)\}
.csparam vcm_points=\{vcm_points\}
.param vid=\{vid_sign*50m\}
.control
set num_threads=1
* Gear integration, because the trapezoidal rule rings in i(vdd) once the hold takes long steps
option method=gear
let step = 0
while step < vcm_points
  alterparam vcm_step = $&step
  foreach sign 1 -1
    alterparam vid_sign = $sign
    reset
    op
    * a vector lives in the plot of its analysis, so the current of op is kept as a string
    let idd_op = -i(vdd)*1e6
    set idd_text = $&idd_op
    tran 10p 1u 0 10n
    let idd_ua = $idd_text
    let vcm_v = v(cm)[0]
    meas tran idd_hold avg i(vdd) from=0.9u to=1u
    let idd_clk_high_ua = -idd_hold*1e6
    print vcm_v idd_ua idd_clk_high_ua
  end
  let step = step + 1
end
.endc
"}
