.subckt cml2cmos inp inn out vbt vcc vdd vss
* LEVEL SHIFT
* A resistor divider from each follower sets sp near 0.58 of the emitter voltage, so the common mode
* moves only 0.15 V over the corners and needs no current from vbt. Its DC gain of 0.58 rises to
* about 0.95 for edges through the bypass capacitor. A long run of equal bits thus ends with a
* smaller swing, never with a different sign.
* This cell takes CML data levels (vcc - 0.15 V). cml2cmos_clock below takes a clock line one Vbe
* lower and shares the receiver.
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

.subckt cml2cmos_clock inp inn out vbt vcc vdd vss
* The clock buffer's followers already did the first Vbe and feed the divider directly.
xrsp inp sp vss rppd w=0.5u l=7.4u $ 4.0 kohm over 6.0 kohm, sp near 0.9 V
xrsn inn sn vss rppd w=0.5u l=7.4u
xrbp sp vss vss rppd w=0.5u l=11.3u
xrbn sn vss vss rppd w=0.5u l=11.3u
xcsp inp sp cap_cmim w=12u l=12u
xcsn inn sn cap_cmim w=12u l=12u

xreceiver sp sn out vdd vss cml2cmos_receiver
.ends cml2cmos_clock

.subckt cml2cmos_receiver sp sn out vdd vss
* RECEIVER
* Two NMOS pairs without a tail, each with a PMOS mirror. x rises when sp is above sn, y is its complement.
xm1 dp sp vss vss sg13_lv_nmos w=1u l=0.13u $ 0.47 mA for the receiver at typical, 0.17 mA at cold
xm2 x sn vss vss sg13_lv_nmos w=1u l=0.13u
xm3 dp dp vdd vdd sg13_lv_pmos w=3u l=0.13u $ wide, so the mirror needs little swing and xm1 stays near saturation
xm4 x dp vdd vdd sg13_lv_pmos w=3u l=0.13u
xm5 dn sn vss vss sg13_lv_nmos w=1u l=0.13u
xm6 y sp vss vss sg13_lv_nmos w=1u l=0.13u
xm7 dn dn vdd vdd sg13_lv_pmos w=3u l=0.13u
xm8 y dn vdd vdd sg13_lv_pmos w=3u l=0.13u

* weak latch
* It pulls the slow mirrored edge along with the fast direct one, which holds the duty cycle.
* Wider devices add hysteresis and delay.
xm9 y x vss vss sg13_lv_nmos w=0.2u l=0.13u
xm10 y x vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xm11 x y vss vss sg13_lv_nmos w=0.2u l=0.13u
xm12 x y vdd vdd sg13_lv_pmos w=0.4u l=0.13u

* OUTPUT
xm13 xb x vss vss sg13_lv_nmos w=0.6u l=0.13u $ fanout of about 3 to the output stage
xm14 xb x vdd vdd sg13_lv_pmos w=0.9u l=0.13u
xm15 yb y vss vss sg13_lv_nmos w=0.6u l=0.13u $ dummy, gives y the load of x
xm16 yb y vdd vdd sg13_lv_pmos w=0.9u l=0.13u
xm17 out xb vss vss sg13_lv_nmos w=1.5u l=0.13u $ sized for 30 fF of clock load
xm18 out xb vdd vdd sg13_lv_pmos w=3.1u l=0.13u $ ratio trimmed for 50% duty cycle into 30 fF

* WIRING
xcw3 sp vss cparasitic c=3f
xcw4 sn vss cparasitic c=3f
xcw5 x vss cparasitic c=2f
xcw6 y vss cparasitic c=2f
xcw7 xb vss cparasitic c=2f
.ends cml2cmos_receiver
