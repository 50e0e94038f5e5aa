* Netlist with the front end's ports under another name, which must be refused.
.subckt frontend_core xp xn bp bn outp outn ctle2 ctle1 ctle0 trim vbt vcc vdd vss
cxp xp vss 120f
cxn xn vss 120f
.ends frontend_core
