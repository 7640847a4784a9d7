v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Delay, sign, energy and the CLK1 window} -340 -560 0 0 0.4 0.4 {}
T {Each Vcm runs eight cycles after 20 ns of clock low:
+50, -50, +50, -50, +50, -2, -50 and +2 mV.
The 2 mV decisions follow a 50 mV decision of the opposite sign.
One line a Vcm: the worst delay, sign, CLK1 window and B difference of its cycles,
and the energy averaged over cycles 2 to 5. A 50 mV cycle without a decision
in its evaluation half period counts the half period as its delay.
vcm_points Vcm from vcm_low to VDD - vcm_top; the datasheet sets them.} -340 -500 0 0 0.25 0.25 {}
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
.param vcm_low=0.7 vcm_top=0.1 vcm_points=3 vcm_step=0
.param vcm_high=\{vdd-vcm_top\}
.param vcm=\{vcm_low + vcm_step*(vcm_high-vcm_low)/max(vcm_points-1, 1)\}
.csparam vcm_points=\{vcm_points\}
* output difference and its size, bench only
Bdiff DIFF 0 V=V(OUTP)-V(OUTN)
Bdout DOUT 0 V=abs(V(OUTP)-V(OUTN))
.control
set num_threads=1
let step = 0
while step < vcm_points
  alterparam vcm_step = $&step
  reset
  tran 5p 36n
  let half = v(vdd)[length(v(vdd))-1]/2
  let supply = 2*half
  let vcm_v = v(cm)[0]
  * the worst of each figure over the cycles at this Vcm
  let delay_ps = 0
  let sign_ratio = 1e3
  let t_window_ps = 1e6
  let b_diff_mv = 1e6
  let k = 1
  let energy = 0
  while k <= 8
    meas tran tck when v(clk)=$&half rise=$&k
    meas tran tfall when v(clk)=$&half fall=$&k
    meas tran vidk find v(vid) at=$&tck
    if abs(vidk) > 0.01
      * No decision in the evaluation half period gives the half period as the delay.
      let tdec = tfall
      meas tran tdec when v(dout)=$&half rise=1 from=$&tck to=$&tfall
      let delay_k = (tdec - tck)*1e12
      if delay_k > delay_ps
        let delay_ps = delay_k
      end
      * The first CLK1 edge after CLK rises starts the latch: it rises in the TE
      * comparator and falls in the double-tail one, whose latch tail is a PMOS.
      meas tran tclk1 when v(xdut.clk1)=$&half cross=1 td=$&tck
      * A B node still above 0.4 V when CLK falls counts as falling then.
      let tbp = tfall
      let tbn = tfall
      meas tran tbp when v(xdut.bp)=0.4 fall=1 from=$&tck to=$&tfall
      meas tran tbn when v(xdut.bn)=0.4 fall=1 from=$&tck to=$&tfall
      meas tran bpk find v(xdut.bp) at=$&tclk1
      meas tran bnk find v(xdut.bn) at=$&tclk1
      let window_k = (min(tbp, tbn) - tclk1)*1e12
      if window_k < t_window_ps
        let t_window_ps = window_k
      end
      let b_diff_k = abs(bpk - bnk)*1e3
      if b_diff_k < b_diff_mv
        let b_diff_mv = b_diff_k
      end
    else
      meas tran outdiff find v(diff) at=$&tfall
      let sign_k = outdiff*vidk/abs(vidk)/supply
      if sign_k < sign_ratio
        let sign_ratio = sign_k
      end
    end
    if k >= 2
      if k <= 5
        let tnext = tck + 2n
        meas tran charge integ i(vdd) from=$&tck to=$&tnext
        let energy = energy - charge*supply/4
      end
    end
    let k = k + 1
  end
  let energy_fj = energy*1e15
  meas tran tck2 when v(clk)=$&half rise=2
  let tck2a = tck2 - 0.5n
  let tck2b = tck2 + 0.5n
  meas tran charge_clk integ i(vclkpin) from=$&tck2a to=$&tck2b
  let energy_clk_fj = charge_clk*supply*1e15
  print vcm_v delay_ps sign_ratio energy_fj energy_clk_fj t_window_ps b_diff_mv
  let step = step + 1
end
.endc
"}
