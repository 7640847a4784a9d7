* Decision stub for benches/transient.sch. While CLK is above VDD/2 the output on the side of
* sign(V(INP) - V(INN)) charges towards VDD through R*20 fF = tau, so |V(OUTP) - V(OUTN)| reaches
* VDD/2 a time tau*ln(2) after the CLK edge. With decide=0 neither output moves. CLK1 follows CLK,
* and BP and BN fall with it.
.subckt te_comparator VDD VSS CLK INP INN OUTP OUTN tau=100p decide=1
Bon ON VSS V=0.5*(1+tanh((v(clk,vss)-0.5*v(vdd,vss))/10m))
Bclk1 CLK1 VSS V=v(clk,vss)
Bbp BP VSS V=v(vdd,vss)*(1-v(on,vss))
Bbn BN VSS V=v(vdd,vss)*(1-v(on,vss))
Bdec DEC VSS V=0.5*(1+tanh(v(inp,inn)/1u))
Btp TP VSS V={decide}*v(vdd,vss)*v(on,vss)*v(dec,vss)
Btn TN VSS V={decide}*v(vdd,vss)*v(on,vss)*(1-v(dec,vss))
Rp TP OUTP {tau/20f}
Rn TN OUTN {tau/20f}
.ends
