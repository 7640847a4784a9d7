* Kickback stub for benches/kickback.sch, a comparator of known kick. Each crossing of VDD/2 by
* CLK steps the inner node S by VDD (up on a rising edge, down on a falling one), and R follows S
* with tau = Rs*Cs = 50 ps. Input INP takes the current cp*dV(R)/dt, that is a charge of cp*VDD
* on each rising edge and -cp*VDD on each falling one, spread as exp(-t/tau)/tau, but only from
* pfrom to pto; INN likewise with cn, nfrom and nto. The outputs are held at VSS.
.subckt te_comparator VDD VSS CLK INP INN OUTP OUTN cp=1f cn=0 pfrom=0 pto=1 nfrom=0 nto=1
Bs S VSS V=v(vdd,vss)*0.5*(1+tanh((v(clk,vss)-0.5*v(vdd,vss))/1m))
Rs S R 50k
Cs R VSS 1f
Bkickp VSS INP I=(time >= {pfrom} && time < {pto}) ? {cp/1e-15}*v(s,r)/50k : 0
Bkickn VSS INN I=(time >= {nfrom} && time < {nto}) ? {cn/1e-15}*v(s,r)/50k : 0
Boutp OUTP VSS V=0
Boutn OUTN VSS V=0
.ends
