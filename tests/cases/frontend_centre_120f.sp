* Stand-in front end with 120 fF from each centre tap to vss, a known C_L of 120 fF. The loads on b, the outputs and vcc must not count.
.subckt frontend xp xn bp bn outp outn ctle2 ctle1 ctle0 trim vbt vcc vdd vss
cxp xp vss 120f
cxn xn vss 120f
cbp bp vss 1p
cbn bn vss 1p
coutp outp vss 200f
coutn outn vss 200f
rvcc vcc vss 10k
.ends frontend
