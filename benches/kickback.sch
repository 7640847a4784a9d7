v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Kickback at the inputs behind 1 kOhm with 100 fF on each pin} -340 -560 0 0 0.4 0.4 {}
T {Each Vcm runs eight cycles after 20 ns of clock low: +50, -50, +50, -50, +50, -2, -50 and +2 mV.
V(source) is taken through a copy of the pin network with nothing on it (REFP, REFN), so the Vid
steps between decisions do not count as kickback. The peaks run over every cycle from the first
rising edge at 20 ns to the end of the last reset. Each Vcm writes its kick waveform
(V(INP) - V(REFP), V(INN) - V(REFN) and V(CLK)) to kickback_N.txt in the run folder.} -340 -500 0 0 0.25 0.25 {}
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
C {vsource.sym} -300 0 0 0 {name=Vclk value="pulse(0 \{vdd\} 20n 20p 20p 0.98n 2n)" savecurrent=false}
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
C {vsource.sym} -200 150 0 0 {name=Vid value="pwl(0 50m 21.5n 50m 21.51n -50m 23.5n -50m 23.51n 50m 25.5n 50m 25.51n -50m 27.5n -50m 27.51n 50m 29.5n 50m 29.51n -2m 31.5n -2m 31.51n -50m 33.5n -50m 33.51n 2m)" savecurrent=false}
C {lab_pin.sym} -200 120 0 0 {name=l28 lab=VID}
C {lab_pin.sym} -200 180 0 0 {name=l29 lab=VSS}
C {vcvs.sym} -60 150 0 0 {name=Einp value=0.5}
C {lab_pin.sym} -60 120 0 0 {name=l30 lab=SRCP}
C {lab_pin.sym} -60 180 0 0 {name=l31 lab=CM}
C {lab_pin.sym} -100 130 0 0 {name=l32 lab=VID}
C {lab_pin.sym} -100 170 0 0 {name=l33 lab=VSS}
C {vcvs.sym} 60 150 0 0 {name=Einn value=-0.5}
C {lab_pin.sym} 60 120 0 0 {name=l34 lab=SRCN}
C {lab_pin.sym} 60 180 0 0 {name=l35 lab=CM}
C {lab_pin.sym} 20 130 0 0 {name=l36 lab=VID}
C {lab_pin.sym} 20 170 0 0 {name=l37 lab=VSS}
C {res.sym} 250 100 0 0 {name=Rinp value=1k m=1}
C {lab_pin.sym} 250 70 0 0 {name=l38 lab=SRCP}
C {lab_pin.sym} 250 130 0 0 {name=l39 lab=INP}
C {capa.sym} 350 100 0 0 {name=Cinp value=100f m=1}
C {lab_pin.sym} 350 70 0 0 {name=l40 lab=INP}
C {lab_pin.sym} 350 130 0 0 {name=l41 lab=VSS}
C {res.sym} 450 100 0 0 {name=Rinn value=1k m=1}
C {lab_pin.sym} 450 70 0 0 {name=l42 lab=SRCN}
C {lab_pin.sym} 450 130 0 0 {name=l43 lab=INN}
C {capa.sym} 550 100 0 0 {name=Cinn value=100f m=1}
C {lab_pin.sym} 550 70 0 0 {name=l44 lab=INN}
C {lab_pin.sym} 550 130 0 0 {name=l45 lab=VSS}
C {res.sym} 250 250 0 0 {name=Rrefp value=1k m=1}
C {lab_pin.sym} 250 220 0 0 {name=l46 lab=SRCP}
C {lab_pin.sym} 250 280 0 0 {name=l47 lab=REFP}
C {capa.sym} 350 250 0 0 {name=Crefp value=100f m=1}
C {lab_pin.sym} 350 220 0 0 {name=l48 lab=REFP}
C {lab_pin.sym} 350 280 0 0 {name=l49 lab=VSS}
C {res.sym} 450 250 0 0 {name=Rrefn value=1k m=1}
C {lab_pin.sym} 450 220 0 0 {name=l50 lab=SRCN}
C {lab_pin.sym} 450 280 0 0 {name=l51 lab=REFN}
C {capa.sym} 550 250 0 0 {name=Crefn value=100f m=1}
C {lab_pin.sym} 550 220 0 0 {name=l52 lab=REFN}
C {lab_pin.sym} 550 280 0 0 {name=l53 lab=VSS}
C {devices/code_shown.sym} 900 -560 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value=".lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.param vdd=1.2
"}
C {devices/code_shown.sym} 900 -420 0 0 {name=NGSPICE only_toplevel=true
value="
.param vcm_low=0.7 vcm_top=0.1 vcm_points=3 vcm_step=0
.param vcm_high=\{vdd-vcm_top\}
.param vcm=\{vcm_low + vcm_step*(vcm_high-vcm_low)/max(vcm_points-1, 1)\}
.csparam vcm_points=\{vcm_points\}
* kick at each pin and between the pins, bench only
Bkickp KICKP 0 V=abs(V(INP)-V(REFP))
Bkickn KICKN 0 V=abs(V(INN)-V(REFN))
Bkickd KICKD 0 V=abs(V(INP)-V(INN)-V(REFP)+V(REFN))
.control
set num_threads=1
let step = 0
while step < vcm_points
  alterparam vcm_step = $&step
  reset
  tran 5p 36n
  let vcm_v = v(cm)[0]
  meas tran peak_p max v(kickp) from=20n to=36n
  meas tran peak_n max v(kickn) from=20n to=36n
  meas tran peak_d max v(kickd) from=20n to=36n
  let kickback_mv = max(peak_p, peak_n)*1e3
  let kickback_diff_mv = peak_d*1e3
  print vcm_v kickback_mv kickback_diff_mv
  * the kick waveform at each pin, signed, for the datasheet's plot
  set vcm_index = $&step
  wrdata kickback_\{$vcm_index\}.txt v(inp)-v(refp) v(inn)-v(refn) v(clk)
  let step = step + 1
end
.endc
"}
