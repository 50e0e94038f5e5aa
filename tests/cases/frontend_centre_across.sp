* Stand-in front end with 60 fF across the centre taps, which is 120 fF a side, and its ports in another order.
.subckt frontend vss vcc vdd vbt trim ctle0 ctle1 ctle2 outn outp bn bp xn xp
cx xp xn 60f
rvcc vcc vss 10k
.ends frontend
