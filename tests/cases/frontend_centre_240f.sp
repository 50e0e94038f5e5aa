* Stand-in front end with 240 fF from each centre tap to vss, twice the 120 fF case. The loads on b, the outputs and vcc must not count.
.subckt frontend xp xn bp bn outp outn ctle2 ctle1 ctle0 trim vbt vcc vdd vss
cxp xp vss 240f
cxn xn vss 240f
cbp bp vss 1p
cbn bn vss 1p
coutp outp vss 200f
coutn outn vss 200f
rvcc vcc vss 10k
.ends frontend
