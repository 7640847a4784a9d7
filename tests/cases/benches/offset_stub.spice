* Offset stub for benches/offset.sch, a comparator of known offset. While CLK is above VDD/2 it
* decides sign(V(INP) - V(INN) - vos - kcm*(Vcm - 1.1 V)): OUTP at VDD for a positive decision,
* OUTN for a negative one. While CLK is low both outputs sit at reset*VDD (1 as in the TE
* comparator, 0 as in the double-tail comparator).
.subckt te_comparator VDD VSS CLK INP INN OUTP OUTN vos=5m kcm=0 reset=1
Bon ON VSS V=0.5*(1+tanh((v(clk,vss)-0.5*v(vdd,vss))/10m))
Bdec DEC VSS V=0.5*(1+tanh((v(inp,inn)-{vos}-{kcm}*(0.5*v(inp,vss)+0.5*v(inn,vss)-1.1))/1u))
Boutp OUTP VSS V=v(vdd,vss)*(v(on,vss)*v(dec,vss)+(1-v(on,vss))*{reset})
Boutn OUTN VSS V=v(vdd,vss)*(v(on,vss)*(1-v(dec,vss))+(1-v(on,vss))*{reset})
.ends
