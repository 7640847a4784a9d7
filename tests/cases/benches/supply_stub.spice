* Supply stub for benches/leakage.sch, a comparator of known supply current: rsup from VDD to
* VSS, rin from VDD to INP, a current ihigh from VDD to VSS while CLK is above VDD/2, and rclk from
* CLK to VSS, which the clock driver on VDDCLK feeds. The outputs are held at VSS.
.subckt te_comparator VDD VSS CLK INP INN OUTP OUTN rsup=1.2e6 rin=1e15 ihigh=0 rclk=1e15
Rsup VDD VSS {rsup}
Rin VDD INP {rin}
Bhigh VDD VSS I={ihigh}*0.5*(1+tanh((v(clk,vss)-0.5*v(vdd,vss))/10m))
Rclk CLK VSS {rclk}
Boutp OUTP VSS V=0
Boutn OUTN VSS V=0
.ends
