v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input-referred noise} -340 -560 0 0 0.4 0.4 {}
T {Cycles alternate a 50 mV decision and a small one: +50 mV, small, -50 mV, small.
The small input steps through +/-0.15, 0.45, 0.75 and 1.05 mV, each level once after
either sign, 20 times over (640 cycles after 20 ns of clock low), at Vcm = VDD/2 + 0.3 V.
The S-curve gets its own centre after an INP and after an INN decision, so latch
memory and offset are fitted apart from the noise.} -340 -500 0 0 0.25 0.25 {}
T {Only the channel noise of the input pair is counted. A .noise run of the replica pair
below, biased as the cell's pair is halfway through the B fall, gives its input-referred
density at 1 GHz. That density is injected at the inputs as band-limited white noise during
each small decision, so the cell's own dynamics set the bandwidth. Left out: the noise of
the latch, M6-7, the tail, the precharge and the CLK1 generator, and flicker noise.} 0 560 0 0 0.25 0.25 {}
T {noise_mv is the sigma of the fitted S-curve and noise_stderr_mv its standard error.
noise_centre_mv is the input at which INP wins half the time, and noise_memory_mv the
shift of that input toward the previous decision. For comparison, noise_hand_mv is
sqrt(S/2T), white noise of density S averaged over T, the time from CLK1 to the B release.} -340 660 0 0 0.25 0.25 {}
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
C {lab_pin.sym} 20 -30 0 1 {name=l23 lab=CLK}
C {vsource.sym} -300 150 0 0 {name=Vcm value=\{vcm\} savecurrent=false}
C {lab_pin.sym} -300 120 0 0 {name=l24 lab=CM}
C {lab_pin.sym} -300 180 0 0 {name=l25 lab=VSS}
T {level bits, edges 30 to 90 ps apart} -190 600 0 0 0.2 0.2 {}
C {vsource.sym} -200 560 0 0 {name=Vlevel0 value="pulse(-0.15m 0.15m 27.53n 10p 10p 7.99n 16n)" savecurrent=false}
C {lab_pin.sym} -200 530 0 0 {name=l26 lab=LEVEL1}
C {lab_pin.sym} -200 590 0 0 {name=l27 lab=VSS}
C {vsource.sym} -200 460 0 0 {name=Vlevel1 value="pulse(-0.3m 0.3m 35.56n 10p 10p 15.99n 32n)" savecurrent=false}
C {lab_pin.sym} -200 430 0 0 {name=l28 lab=LEVEL2}
C {lab_pin.sym} -200 490 0 0 {name=l29 lab=LEVEL1}
C {vsource.sym} -200 360 0 0 {name=Vlevel2 value="pulse(-0.6m 0.6m 51.59n 10p 10p 31.99n 64n)" savecurrent=false}
C {lab_pin.sym} -200 330 0 0 {name=l66 lab=SMALL}
C {lab_pin.sym} -200 390 0 0 {name=l67 lab=LEVEL2}
C {vsource.sym} -200 260 0 0 {name=Vlarge_p value="pulse(0 50m 19.5n 10p 10p 1.99n 8n)" savecurrent=false}
C {lab_pin.sym} -200 230 0 0 {name=l68 lab=LARGE}
C {lab_pin.sym} -200 290 0 0 {name=l69 lab=SMALL}
C {vsource.sym} -200 160 0 0 {name=Vlarge_n value="pulse(0 -50m 23.5n 10p 10p 1.99n 8n)" savecurrent=false}
C {lab_pin.sym} -200 130 0 0 {name=l70 lab=VID}
C {lab_pin.sym} -200 190 0 0 {name=l71 lab=LARGE}
C {bsource.sym} -200 20 0 0 {name=Bnoise VAR=V FUNC=V(NOISE) m=1}
C {lab_pin.sym} -200 -10 0 0 {name=l64 lab=VIN}
C {lab_pin.sym} -200 50 0 0 {name=l65 lab=VID}
C {vcvs.sym} -60 150 0 0 {name=Einp value=0.5}
C {lab_pin.sym} -60 120 0 0 {name=l30 lab=INP}
C {lab_pin.sym} -60 180 0 0 {name=l31 lab=CM}
C {lab_pin.sym} -100 130 0 0 {name=l32 lab=VIN}
C {lab_pin.sym} -100 170 0 0 {name=l33 lab=VSS}
C {vcvs.sym} 60 150 0 0 {name=Einn value=-0.5}
C {lab_pin.sym} 60 120 0 0 {name=l34 lab=INN}
C {lab_pin.sym} 60 180 0 0 {name=l35 lab=CM}
C {lab_pin.sym} 20 130 0 0 {name=l36 lab=VIN}
C {lab_pin.sym} 20 170 0 0 {name=l37 lab=VSS}
C {vsource.sym} 0 800 0 0 {name=Vreplica value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} 0 770 0 0 {name=l38 lab=REPLICA_ID}
C {lab_pin.sym} 0 830 0 0 {name=l39 lab=VSS}
C {vcvs.sym} 140 800 0 0 {name=Ereplica_p value=0.5}
C {lab_pin.sym} 140 770 0 0 {name=l40 lab=REPLICA_INP}
C {lab_pin.sym} 140 830 0 0 {name=l41 lab=CM}
C {lab_pin.sym} 100 780 0 0 {name=l42 lab=REPLICA_ID}
C {lab_pin.sym} 100 820 0 0 {name=l43 lab=VSS}
C {vcvs.sym} 260 800 0 0 {name=Ereplica_n value=-0.5}
C {lab_pin.sym} 260 770 0 0 {name=l44 lab=REPLICA_INN}
C {lab_pin.sym} 260 830 0 0 {name=l45 lab=CM}
C {lab_pin.sym} 220 780 0 0 {name=l46 lab=REPLICA_ID}
C {lab_pin.sym} 220 820 0 0 {name=l47 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=Mreplica8 l="tcleval([set te_comparator::M8_l]u)" w="tcleval([format %.4g [expr $te_comparator::M8_w*$te_comparator::M8_nf]]u)" ng="tcleval($te_comparator::M8_nf)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l48 lab=REPLICA_DP}
C {lab_pin.sym} 480 800 0 0 {name=l49 lab=REPLICA_INP}
C {lab_pin.sym} 520 830 0 1 {name=l50 lab=REPLICA_X}
C {lab_pin.sym} 520 800 0 1 {name=l51 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 1 {name=Mreplica9 l="tcleval([set te_comparator::M9_l]u)" w="tcleval([format %.4g [expr $te_comparator::M9_w*$te_comparator::M9_nf]]u)" ng="tcleval($te_comparator::M9_nf)" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 770 0 0 {name=l52 lab=REPLICA_DN}
C {lab_pin.sym} 720 800 0 1 {name=l53 lab=REPLICA_INN}
C {lab_pin.sym} 680 830 0 0 {name=l54 lab=REPLICA_X}
C {lab_pin.sym} 680 800 0 0 {name=l55 lab=VSS}
C {ammeter.sym} 520 720 0 0 {name=Vdrain_p savecurrent=false}
C {lab_pin.sym} 520 690 0 0 {name=l56 lab=REPLICA_B}
C {lab_pin.sym} 520 750 0 0 {name=l57 lab=REPLICA_DP}
C {ammeter.sym} 680 720 0 0 {name=Vdrain_n savecurrent=false}
C {lab_pin.sym} 680 690 0 0 {name=l58 lab=REPLICA_B}
C {lab_pin.sym} 680 750 0 0 {name=l59 lab=REPLICA_DN}
C {vsource.sym} 850 720 0 0 {name=Vreplica_b value=\{replica_drain\} savecurrent=false}
C {lab_pin.sym} 850 690 0 0 {name=l60 lab=REPLICA_B}
C {lab_pin.sym} 850 750 0 0 {name=l61 lab=VSS}
C {vsource.sym} 850 880 0 0 {name=Vreplica_x value=\{replica_source\} savecurrent=false}
C {lab_pin.sym} 850 850 0 0 {name=l62 lab=REPLICA_X}
C {lab_pin.sym} 850 910 0 0 {name=l63 lab=VSS}
C {devices/code_shown.sym} 900 -560 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value=".lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.param vdd=1.2
"}
C {devices/code_shown.sym} 900 -420 0 0 {name=NGSPICE only_toplevel=true
value=".param vcm=\{vdd/2 + 0.3\}
* noise_density is set from the .noise run below, and noise_scale=0 turns the injected noise off
.param noise_scale=1 noise_density=0 noise_period=400p
.param noise_amp=\{noise_scale*noise_density/sqrt(noise_period)\} noise_omega=\{2*3.14159265358979/noise_period\}
.param replica_drain=0.8 replica_source=0.4

* output difference, bench only
Bdiff DIFF 0 V=V(OUTP)-V(OUTN)

* replica pair sense
Bsense SENSE 0 V=I(Vdrain_p)-I(Vdrain_n)

* injected noise
* White noise of one-sided density S up to 20 GHz, written as a Fourier series over a 400 ps
* period: each cos and sin coefficient has variance S/T and the constant term S/2T. The period
* is longer than the time in which the cell listens to its inputs, so the cell sees the same
* variance as from white noise of density S. The coefficients are drawn afresh in the reset
* before every small decision. trrandom is used because trnoise ignores the seed in ngspice-45.
Vcoeff0 COEFF0 0 trrandom(2 4n 3.7n 1 0)
Vcoeff1 COEFF1 0 trrandom(2 4n 3.7n 1 0)
Vcoeff2 COEFF2 0 trrandom(2 4n 3.7n 1 0)
Vcoeff3 COEFF3 0 trrandom(2 4n 3.7n 1 0)
Vcoeff4 COEFF4 0 trrandom(2 4n 3.7n 1 0)
Vcoeff5 COEFF5 0 trrandom(2 4n 3.7n 1 0)
Vcoeff6 COEFF6 0 trrandom(2 4n 3.7n 1 0)
Vcoeff7 COEFF7 0 trrandom(2 4n 3.7n 1 0)
Vcoeff8 COEFF8 0 trrandom(2 4n 3.7n 1 0)
Vcoeff9 COEFF9 0 trrandom(2 4n 3.7n 1 0)
Vcoeff10 COEFF10 0 trrandom(2 4n 3.7n 1 0)
Vcoeff11 COEFF11 0 trrandom(2 4n 3.7n 1 0)
Vcoeff12 COEFF12 0 trrandom(2 4n 3.7n 1 0)
Vcoeff13 COEFF13 0 trrandom(2 4n 3.7n 1 0)
Vcoeff14 COEFF14 0 trrandom(2 4n 3.7n 1 0)
Vcoeff15 COEFF15 0 trrandom(2 4n 3.7n 1 0)
Vcoeff16 COEFF16 0 trrandom(2 4n 3.7n 1 0)
* The window opens 10 ps before CLKIN rises and closes after the B release. No two sources in this bench share an edge time,
* because coincident breakpoints stop ngspice-45 with a time step too small.
Vwindow WINDOW 0 pulse(0 1 21.99n 20p 20p 380p 4n)
Bseries NOISE 0 V=\{noise_amp\}*V(WINDOW)*(0.70710678*V(COEFF0) +
+ V(COEFF1)*cos(\{noise_omega\}*time) + V(COEFF2)*sin(\{noise_omega\}*time) +
+ V(COEFF3)*cos(\{2*noise_omega\}*time) + V(COEFF4)*sin(\{2*noise_omega\}*time) +
+ V(COEFF5)*cos(\{3*noise_omega\}*time) + V(COEFF6)*sin(\{3*noise_omega\}*time) +
+ V(COEFF7)*cos(\{4*noise_omega\}*time) + V(COEFF8)*sin(\{4*noise_omega\}*time) +
+ V(COEFF9)*cos(\{5*noise_omega\}*time) + V(COEFF10)*sin(\{5*noise_omega\}*time) +
+ V(COEFF11)*cos(\{6*noise_omega\}*time) + V(COEFF12)*sin(\{6*noise_omega\}*time) +
+ V(COEFF13)*cos(\{7*noise_omega\}*time) + V(COEFF14)*sin(\{7*noise_omega\}*time) +
+ V(COEFF15)*cos(\{8*noise_omega\}*time) + V(COEFF16)*sin(\{8*noise_omega\}*time))
* Cstep hangs on an ideal source, so the circuit never sees it, but it makes the step control
* follow the noise inside the window, where the steps are otherwise too long for 20 GHz.
Cstep NOISE 0 1n

.control
set num_threads=1
define total(vector) mean(vector)*length(vector)
let cycles = 640
let tstop = 20n + 2n*cycles
let integration = 0
let density = 0
let failed = 0

* bias of the pair halfway through the B fall, noise off
tran 5p 22.6n
let half = v(vdd)[length(v(vdd))-1]/2
let bmid = half + 0.2
meas tran tclk when v(clk)=$&half rise=2
* the first CLK1 edge after CLK, which rises in the TE comparator and falls in the double-tail one
meas tran tclk1 when v(xdut.clk1)=$&half cross=1 td=$&tclk
meas tran tbias when v(xdut.bp)=$&bmid fall=1 td=$&tclk
meas tran trelease when v(xdut.bp)=0.4 fall=1 td=$&tclk
meas tran xbias find v(xdut.x) at=$&tbias
let integration = trelease - tclk1
if trelease > 22.39n
  echo noise: the B nodes release after the noise window closes
  let failed = 1
end
alterparam replica_drain = $&bmid
alterparam replica_source = $&xbias
reset

* input-referred density at 1 GHz, above the flicker corner
noise v(sense) vreplica lin 1 1g 1g
let density = inoise_spectrum
if density > 0
  let noise_density_nv = density*1e9
  let noise_hand_mv = density/sqrt(2*integration)*1e3
  print noise_density_nv noise_hand_mv
else
  echo noise: no input-referred density from the replica pair
  let failed = 1
end

* decisions
if failed = 0
  alterparam noise_density = $&density
  reset
  tran 50p $&tstop
  if time[length(time)-1] < tstop - 1n
    echo noise: the transient stopped early
    let failed = 1
  end
end
if failed = 0
  linearize v(vid) v(diff) v(vdd)
  let half = v(vdd)[0]/2
  let grid = time[1] - time[0]
  let level = vector(cycles)*0
  let outcome = vector(cycles)*0
  let k = 0
  while k < cycles
    let sample = floor((21n + 2n*k - time[0])/grid + 0.5)
    let level[k] = v(vid)[sample]
    let outcome[k] = v(diff)[sample]
    let k = k + 1
  end
  let wrong = total((abs(level) gt 0.01)*(level*outcome lt 0))
  if wrong > 0
    echo noise: $&wrong decisions of 50 mV went the wrong way
    let failed = 1
  end
end

* small decisions, grouped by the decision before
if failed = 0
  let previous = level[0,cycles-2]
  let current = level[1,cycles-1]
  let decided = outcome[1,cycles-1] gt 0
  let used = (abs(current) lt 0.01)*(abs(previous) gt 0.01)
  let after_inp = used*(previous gt 0)
  let after_inn = used*(previous lt 0)
  let count_inp = total(after_inp)
  let count_inn = total(after_inn)
  let wins_inp = total(after_inp*decided)
  let wins_inn = total(after_inn*decided)
  let undecided = total(used*(abs(outcome[1,cycles-1]) lt half))
  echo noise: INP won $&wins_inp of $&count_inp decisions after INP and $&wins_inn of $&count_inn after INN with $&undecided below VDD/2
  if count_inp + count_inn < cycles/2
    echo noise: $&count_inp and $&count_inn small decisions after INP and INN are fewer than half the cycles
    let failed = 1
  end
  if wins_inp*(count_inp - wins_inp)*wins_inn*(count_inn - wins_inn) = 0
    echo noise: every small decision after INP or after INN went one way so there is no fit
    let failed = 1
  end
end

* A group is separated when its highest level decided for INN lies below its lowest level
* decided for INP. With both groups separated the S-curve is a step and sigma has no estimate.
if failed = 0
  let top_inn = vecmax(current - (decided + 1 - after_inp))
  let bottom_inp = vecmin(current + (2 - decided - after_inp))
  let separated = top_inn lt bottom_inp
  let top_inn = vecmax(current - (decided + 1 - after_inn))
  let bottom_inp = vecmin(current + (2 - decided - after_inn))
  let separated = separated*(top_inn lt bottom_inp)
  if separated > 0
    echo noise: the S-curve is a step at this level spacing so there is no fit
    let failed = 1
  end
end

* probit fit by iteratively reweighted least squares, one centre for each group
if failed = 0
  let alpha_inp = 0
  let alpha_inn = 0
  let beta = 0
  let change = 1
  let step = 0
  while step < 50
    let eta = beta*current + alpha_inp*after_inp + alpha_inn*after_inn
    let eta = 0.5*(abs(eta + 8) - abs(eta - 8))
    let u = abs(eta)/sqrt(2)
    let t = 1/(1 + 0.5*u)
    let tail = 0.5*t*exp(1.00002368*t - u*u - 1.26551223 + t*t*(0.37409196 + t*(0.09678418 + t*(t*(0.27886807 + t*(t*(1.48851587 + t*(0.17087277*t - 0.82215223)) - 1.13520398)) - 0.18628806))))
    let probability = tail + (eta ge 0)*(1 - 2*tail)
    let slope = exp(-eta*eta/2)/sqrt(2*pi)
    let weight = used*slope*slope/(tail*(1 - tail))
    let working = eta + (decided - probability)/slope
    let sum_inp = total(weight*after_inp)
    let sum_inn = total(weight*after_inn)
    let level_inp = total(weight*after_inp*current)
    let level_inn = total(weight*after_inn*current)
    let work_inp = total(weight*after_inp*working)
    let work_inn = total(weight*after_inn*working)
    let curvature = total(weight*current*current) - level_inp*level_inp/sum_inp - level_inn*level_inn/sum_inn
    let beta_next = (total(weight*current*working) - level_inp*work_inp/sum_inp - level_inn*work_inn/sum_inn)/curvature
    let alpha_inp = (work_inp - beta_next*level_inp)/sum_inp
    let alpha_inn = (work_inn - beta_next*level_inn)/sum_inn
    let change = abs(beta_next - beta)/abs(beta_next)
    let beta = beta_next
    let step = step + 1
  end
  if change > 1e-6
    echo noise: the fit did not converge
    let failed = 1
  end
  if beta le 0
    echo noise: the decisions do not follow the input
    let failed = 1
  end
end

* results
if failed = 0
  let noise_mv = 1e3/beta
  let noise_stderr_mv = 1e3/(beta*beta*sqrt(curvature))
  let noise_centre_mv = -1e3*(alpha_inp + alpha_inn)/(2*beta)
  let noise_memory_mv = 1e3*(alpha_inp - alpha_inn)/(2*beta)
  let noise_decisions = count_inp + count_inn
  print noise_mv noise_stderr_mv noise_centre_mv noise_memory_mv noise_decisions
end
.endc
"}
