* Front end netlist cut off before its .ends, which must be refused.
.subckt frontend xp xn bp bn outp outn ctle2 ctle1 ctle0 trim vbt vcc vdd vss
cxp xp vss 120f
cxn xn
