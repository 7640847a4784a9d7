* Pin charge of the TE comparator behind 1 kOhm and 100 fF, and when it flows
xdut VDD VSS CLK INP INN OUTP OUTN te_comparator
Coutp OUTP VSS 20f
Coutn OUTN VSS 20f

* supplies and clock driver as in the benches
Vdd VDD VSS {vdd}
Vss VSS 0 0
Vddclk VDDCLK VSS {vdd}
Vclk CLKIN VSS pulse(0 {vdd} 20n 20p 20p 0.98n 2n)
xclk1 CLKB CLKIN VDDCLK VSS sg13g2_inv_4
xclk2 CLKDRV CLKB VDDCLK VSS sg13g2_inv_4
Vclkpin CLKDRV CLK 0

* inputs, the kickback bench's sequence, with an ammeter into each pin
Vcm CM VSS {vcm}
Vid VID VSS pwl(0 50m 21.5n 50m 21.51n -50m 23.5n -50m 23.51n 50m 25.5n 50m 25.51n -50m 27.5n -50m 27.51n 50m 29.5n 50m 29.51n -2m 31.5n -2m 31.51n -50m 33.5n -50m 33.51n 2m)
Einp SRCP CM VID VSS 0.5
Einn SRCN CM VID VSS -0.5
Rinp SRCP PINP 1k
Cinp PINP VSS 100f
Vpinp PINP INP 0
Rinn SRCN PINN 1k
Cinn PINN VSS 100f
Vpinn PINN INN 0
Rrefp SRCP REFP 1k
Crefp REFP VSS 100f
Rrefn SRCN REFN 1k
Crefn REFN VSS 100f

.param vcm={vdd-0.1}

* Charge into each pin on 1 pF, so 1 mV is 1 fC. The 1e15 ohm only gives the
* operating point a DC path. Its offset cancels because only differences are read.
Bchargep 0 QINP I=i(vpinp)
Cchargep QINP 0 1p
Rchargep QINP 0 1e15
Bchargen 0 QINN I=i(vpinn)
Cchargen QINN 0 1p
Rchargen QINN 0 1e15

* kick, positive with the pin below its reference
Bkickp KICKP 0 V=V(REFP)-V(PINP)
Bkickn KICKN 0 V=V(REFN)-V(PINN)
Bsplit SPLIT 0 V=abs(V(OUTP)-V(OUTN))

.control
set num_threads=1
tran 2p 36n
let half = v(vdd)[length(v(vdd))-1]/2

* largest draw over the eight cycles, each pin
let charge_p_fc = 0
let charge_n_fc = 0
let cycle_p = 0
let cycle_n = 0
let k = 1
while k <= 8
  meas tran tedge when v(clk)=$&half rise=$&k
  let tbase = tedge - 0.05n
  let tend = tedge + 0.95n
  meas tran basep find v(qinp) at=$&tbase
  meas tran basen find v(qinn) at=$&tbase
  meas tran topp max v(qinp) from=$&tedge to=$&tend
  meas tran topn max v(qinn) from=$&tedge to=$&tend
  let drawn_p = (topp - basep)*1e3
  let drawn_n = (topn - basen)*1e3
  if drawn_p > charge_p_fc
    let charge_p_fc = drawn_p
    let cycle_p = k
  end
  if drawn_n > charge_n_fc
    let charge_n_fc = drawn_n
    let cycle_n = k
  end
  let k = k + 1
end
print charge_p_fc cycle_p charge_n_fc cycle_n

* draw in the first evaluation, pin P, against the rising CLK edge
meas tran tedge when v(clk)=$&half rise=1
let tbase = tedge - 0.05n
let tend = tedge + 0.95n
meas tran basep find v(qinp) at=$&tbase
meas tran topp max v(qinp) from=$&tedge to=$&tend
let first_fc = (topp - basep)*1e3
let level = basep + 0.1*(topp - basep)
meas tran tlevel when v(qinp)=$&level rise=1 td=$&tbase
let draw_t10_ps = (tlevel - tedge)*1e12
let level = basep + 0.5*(topp - basep)
meas tran tlevel when v(qinp)=$&level rise=1 td=$&tbase
let draw_t50_ps = (tlevel - tedge)*1e12
let level = basep + 0.9*(topp - basep)
meas tran tlevel when v(qinp)=$&level rise=1 td=$&tbase
let draw_t90_ps = (tlevel - tedge)*1e12
meas tran tclk1 when v(xdut.clk1)=$&half rise=1 td=$&tedge
meas tran tdec when v(split)=$&half rise=1 td=$&tedge
meas tran qdec find v(qinp) at=$&tdec
let clk1_ps = (tclk1 - tedge)*1e12
let decision_ps = (tdec - tedge)*1e12
let drawn_by_decision = (qdec - basep)/(topp - basep)
print first_fc draw_t10_ps draw_t50_ps draw_t90_ps clk1_ps decision_ps drawn_by_decision

* pair terminals at the end of reset and of evaluation, for the static check
meas tran tdrop when v(clk)=$&half fall=1
let tlate = tdrop - 0.02n
meas tran bp_reset find v(xdut.bp) at=$&tbase
meas tran x_reset find v(xdut.x) at=$&tbase
meas tran bp_end find v(xdut.bp) at=$&tlate
meas tran x_end find v(xdut.x) at=$&tlate
meas tran gate_level find v(inp) at=$&tbase
print bp_reset x_reset bp_end x_end gate_level

* return in the reset that follows, against the falling CLK edge
let tstop = tdrop + 0.95n
meas tran lowp min v(qinp) from=$&tdrop to=$&tstop
let returned_fc = (topp - lowp)*1e3
let level = topp - 0.1*(topp - lowp)
meas tran tlevel when v(qinp)=$&level fall=1 td=$&tdrop
let return_t10_ps = (tlevel - tdrop)*1e12
let level = topp - 0.5*(topp - lowp)
meas tran tlevel when v(qinp)=$&level fall=1 td=$&tdrop
let return_t50_ps = (tlevel - tdrop)*1e12
let level = topp - 0.9*(topp - lowp)
meas tran tlevel when v(qinp)=$&level fall=1 td=$&tdrop
let return_t90_ps = (tlevel - tdrop)*1e12
print returned_fc return_t10_ps return_t50_ps return_t90_ps

* peak kick of each sign over every cycle, and its time in the first cycle
meas tran lowest_p max v(kickp) from=20n to=36n
meas tran lowest_n max v(kickn) from=20n to=36n
meas tran highest_p min v(kickp) from=20n to=36n
meas tran highest_n min v(kickn) from=20n to=36n
let kick_low_mv = max(lowest_p, lowest_n)*1e3
let kick_high_mv = -min(highest_p, highest_n)*1e3
meas tran first_low max v(kickp) from=$&tedge to=$&tdrop
let level = 0.999*first_low
meas tran tlow when v(kickp)=$&level rise=1 td=$&tedge
meas tran first_high min v(kickp) from=$&tdrop to=$&tstop
let level = 0.999*first_high
meas tran thigh when v(kickp)=$&level fall=1 td=$&tdrop
let kick_low_ps = (tlow - tedge)*1e12
let kick_high_ps = (thigh - tdrop)*1e12
let kick_mv = max(kick_low_mv, kick_high_mv)
print kick_low_mv kick_low_ps kick_high_mv kick_high_ps kick_mv
.endc
.end
