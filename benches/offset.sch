v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input offset at Vcm = 1.1 V, one bisection of Vid in one transient} -340 -560 0 0 0.4 0.4 {}
T {The clock runs at 500 MHz after 20 ns of clock low. After two cycles at Vid = 0, each of 14 cycles takes one step
of a bisection over +/-160 mV. The sign of V(OUTP) - V(OUTN) is read at the end of each evaluation
half period, and the next Vid is set in the middle of the following reset (stop, alter, resume).
offset_mv is the middle of the last interval, which is 0.02 mV wide.
The decision before does not move the result at tt (less than 0.02 mV with a forced +/-50 mV
decision before each step). A 9 ns clock-low before each decision moves it by up to 0.8 mV, so
the bisection keeps the 500 MHz timing of the specification.} -340 -500 0 0 0.25 0.25 {}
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
C {vsource.sym} -200 150 0 0 {name=Vid value=0 savecurrent=false}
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
.param vcm=1.1
.control
set num_threads=1
let range = 0.16
let steps = 14
let warm = 2
* stops in the middle of each reset before a decision
let k = 0
while k < steps - 1
  let tstop = 20n + 2n*(warm + k) + 1.5n
  stop when time = $&tstop
  let k = k + 1
end
let tend = 20n + 2n*(warm + steps - 1) + 1.2n
tran 2p $&tend
let vid_next = 0
let half = range/2
let ups = 0
let k = 0
while k < steps
  let tdec = 20n + 2n*(warm + k) + 1n
  meas tran outp_dec find v(outp) at=$&tdec
  meas tran outn_dec find v(outn) at=$&tdec
  if outp_dec > outn_dec
    let vid_next = vid_next - half
    let ups = ups + 1
  else
    let vid_next = vid_next + half
  end
  let half = half/2
  if k < steps - 1
    alter vid dc = $&vid_next
    resume
  end
  let k = k + 1
end
* A search that never flips has saturated, and the edge of the range is printed.
if ups = steps
  let vid_next = -range
end
if ups = 0
  let vid_next = range
end
let offset_mv = vid_next*1e3
print offset_mv
.endc
"}
