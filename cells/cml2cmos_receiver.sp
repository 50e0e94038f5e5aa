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
