.subckt cml2cmos inp inn out vbt vcc vdd vss
* LEVEL SHIFT
* A resistor divider from each follower sets sp near 0.58 of the emitter voltage, so the common mode
* moves only 0.15 V over the corners and needs no current from vbt. Its DC gain of 0.58 rises to
* about 0.95 for edges through the bypass capacitor. A long run of equal bits thus ends with a
* smaller swing, never with a different sign.
* This cell takes CML data levels (vcc - 0.15 V). cml2cmos_clock takes a clock line one Vbe
* lower and shares the receiver, which is a cell of its own.
xqfp vcc inp ep vss npn13G2 Nx=1 $ 0.14 mA needs only the smallest device
xqfn vcc inn en vss npn13G2 Nx=1
xrsp ep sp vss rppd w=0.5u l=8.6u $ 4.6 kohm over 6.4 kohm, sp near 0.9 V
xrsn en sn vss rppd w=0.5u l=8.6u
xrbp sp vss vss rppd w=0.5u l=12u
xrbn sn vss vss rppd w=0.5u l=12u
xcsp ep sp cap_cmim w=12u l=12u $ 216 fF, twenty times the load on sp
xcsn en sn cap_cmim w=12u l=12u
xcw1 ep vss cparasitic c=3f
xcw2 en vss cparasitic c=3f

xreceiver sp sn out vdd vss cml2cmos_receiver
.ends cml2cmos
