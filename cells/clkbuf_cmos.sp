.subckt clkbuf_cmos in out vdd vss
* Four inverters, each with PMOS twice the NMOS, so the rise and fall delays cancel in pairs and
* the duty cycle moves by about 1% at most. Two stages could not reach the rails at the slow corner.

* STAGES
xn1 s1 in vss vss sg13_lv_nmos w=1u l=0.13u $ about 5 fF, so the converter keeps its 30 fF budget with div_cmos beside
xp1 s1 in vdd vdd sg13_lv_pmos w=2u l=0.13u
xn2 s2 s1 vss vss sg13_lv_nmos w=2u l=0.13u $ taper of 2 to 2.2 a stage
xp2 s2 s1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xn3 s3 s2 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2
xp3 s3 s2 vdd vdd sg13_lv_pmos w=9u l=0.13u ng=4
xn4 out s3 vss vss sg13_lv_nmos w=10u l=0.13u ng=4 $ 150 fF of route and sixteen clock inputs, up to 260 fF
xp4 out s3 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8

* WIRING
xcw1 s1 vss cparasitic c=2f
xcw2 s2 vss cparasitic c=3f
xcw3 s3 vss cparasitic c=4f
xcw4 out vss cparasitic c=3f
.ends clkbuf_cmos
