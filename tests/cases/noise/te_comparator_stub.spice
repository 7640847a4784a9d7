* Stand-in for the TE comparator: OUTP wins when V(INP) - V(INN) + own noise + offset + memory x last decision > 0
.subckt te_comparator VDD VSS CLK INP INN OUTP OUTN own=0 offset=0 memory=0 discharge=1e-4

* inner nets the testbench probes
Rclk1 CLK CLK1 1k
Cclk1 CLK1 VSS 20f
Vx X VSS 0.35
Cbp BP VSS 10f
Bbp BP VSS I=1e-3*(V(BP,VSS) - V(VDD,VSS))*(1 - V(CLK,VSS)/V(VDD,VSS)) + discharge*V(CLK,VSS)/V(VDD,VSS)*tanh(V(BP,VSS)/0.05)

* input held at the rising clock edge
Chold HOLD VSS 1p
Bhold HOLD VSS I=(V(HOLD,VSS) - V(INP,INN))*(0.5 - 0.5*tanh((V(CLK,VSS) - 0.5*V(VDD,VSS))/0.01))

* last decision, followed while the clock is high
Clast LAST VSS 1p
Blast LAST VSS I=1e-2*(V(LAST,VSS) - V(OUTP,OUTN)/V(VDD,VSS))*V(CLK,VSS)/V(VDD,VSS)

* own noise, a fresh value in every reset
Vown OWN VSS trrandom(2 2n 1.3n {own} 0)

* decision, both outputs high in reset
Bsign SIGN VSS V=tanh((V(HOLD,VSS) + V(OWN,VSS) + offset + memory*V(LAST,VSS))/1e-6)
Boutp OUTP VSS V=V(VDD,VSS)*(1 - V(CLK,VSS)/V(VDD,VSS)*(0.5 - 0.5*V(SIGN,VSS)))
Boutn OUTN VSS V=V(VDD,VSS)*(1 - V(CLK,VSS)/V(VDD,VSS)*(0.5 + 0.5*V(SIGN,VSS)))
.ends
