.subckt deser8_flop d ck ckb q vdd vss
* MASTER
* open while ck is low, so q takes d on the rising edge of ck
xtn1 d ckb m vss sg13_lv_nmos w=0.3u l=0.13u $ twice minimum, to write through the keeper
xtp1 d ck m vdd sg13_lv_pmos w=0.3u l=0.13u
xin1 mb m vss vss sg13_lv_nmos w=0.3u l=0.13u $ drives one gate and one pass gate
xip1 mb m vdd vdd sg13_lv_pmos w=0.45u l=0.13u
* keepers at minimum width, so the pass gates overdrive them
xkn1 m ck k1 vss sg13_lv_nmos w=0.15u l=0.13u
xkn2 k1 mb vss vss sg13_lv_nmos w=0.15u l=0.13u
xkp1 m ckb k2 vdd sg13_lv_pmos w=0.15u l=0.13u
xkp2 k2 mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* SLAVE
xtn2 mb ck s vss sg13_lv_nmos w=0.3u l=0.13u
xtp2 mb ckb s vdd sg13_lv_pmos w=0.3u l=0.13u
xin2 q s vss vss sg13_lv_nmos w=0.3u l=0.13u $ drives the next stage and a few fF of wire
xip2 q s vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xkn3 s ckb k3 vss sg13_lv_nmos w=0.15u l=0.13u
xkn4 k3 q vss vss sg13_lv_nmos w=0.15u l=0.13u
xkp3 s ck k4 vdd sg13_lv_pmos w=0.15u l=0.13u
xkp4 k4 q vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* WIRING
xcw1 m vss cparasitic c=0.5f
xcw2 s vss cparasitic c=0.5f
.ends deser8_flop

.subckt deser8 d clk2g clk250 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss
* BIT ORDER
* d is sampled on each rising edge of clk2g into s0, and the bits move on toward s7.
* q7..q0 load on the rising edge of clk250 and change just after it. q7 is the newest bit,
* sampled on the last clk2g rising edge before that clk250 edge, and q0 is the oldest of the eight.

* SHIFT CLOCK
* Four stages, two more than the word clock has. The extra 70 ps puts the parallel load near the middle
* of the shift cycle at every corner, and the small first stage keeps the load on clk2g near 2 fF.
xg1n g1 clk2g vss vss sg13_lv_nmos w=0.5u l=0.13u
xg1p g1 clk2g vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xg2n g2 g1 vss vss sg13_lv_nmos w=1u l=0.13u $ taper of 2 to 3 a stage
xg2p g2 g1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xa1n fb g2 vss vss sg13_lv_nmos w=1.5u l=0.13u $ the last stage, eight flip-flops and 6 fF of wire
xa1p fb g2 vdd vdd sg13_lv_pmos w=2.25u l=0.13u
xa2n fa fb vss vss sg13_lv_nmos w=2u l=0.13u $ eight flip-flops and 6 fF of wire
xa2p fa fb vdd vdd sg13_lv_pmos w=3u l=0.13u

* DATA DELAY
* Twelve small inverters. Six match the shift clock buffer and six more the clkbuf_cmos tree in front
* of clk2g, less the demultiplexer's clock to output, so d is sampled near the middle of its eye.
xd1n d1 d vss vss sg13_lv_nmos w=0.3u l=0.13u
xd1p d1 d vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xd2n d2 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd2p d2 d1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xd3n d3 d2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd3p d3 d2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xd4n d4 d3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd4p d4 d3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xd5n d5 d4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd5p d5 d4 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xd6n d6 d5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd6p d6 d5 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xd7n d7 d6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd7p d7 d6 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xd8n d8 d7 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd8p d8 d7 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xd9n d9 d8 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd9p d9 d8 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xd10n d10 d9 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd10p d10 d9 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xd11n d11 d10 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd11p d11 d10 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xd12n d12 d11 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd12p d12 d11 vdd vdd sg13_lv_pmos w=0.45u l=0.13u

* SHIFT REGISTER
xs0 d12 fa fb s0 vdd vss deser8_flop
xs1 s0 fa fb s1 vdd vss deser8_flop
xs2 s1 fa fb s2 vdd vss deser8_flop
xs3 s2 fa fb s3 vdd vss deser8_flop
xs4 s3 fa fb s4 vdd vss deser8_flop
xs5 s4 fa fb s5 vdd vss deser8_flop
xs6 s5 fa fb s6 vdd vss deser8_flop
xs7 s6 fa fb s7 vdd vss deser8_flop

* WORD CLOCK
* Same buffer as the shift clock, so the load point sits one divider delay after a shift edge.
xb1n wb clk250 vss vss sg13_lv_nmos w=1.5u l=0.13u
xb1p wb clk250 vdd vdd sg13_lv_pmos w=2.25u l=0.13u
xb2n wa wb vss vss sg13_lv_nmos w=2u l=0.13u
xb2p wa wb vdd vdd sg13_lv_pmos w=3u l=0.13u

* OUTPUT REGISTER
xr0 s7 wa wb q0 vdd vss deser8_flop
xr1 s6 wa wb q1 vdd vss deser8_flop
xr2 s5 wa wb q2 vdd vss deser8_flop
xr3 s4 wa wb q3 vdd vss deser8_flop
xr4 s3 wa wb q4 vdd vss deser8_flop
xr5 s2 wa wb q5 vdd vss deser8_flop
xr6 s1 wa wb q6 vdd vss deser8_flop
xr7 s0 wa wb q7 vdd vss deser8_flop

* WIRING
xcw1 fa vss cparasitic c=6f
xcw2 fb vss cparasitic c=6f
xcw3 wa vss cparasitic c=6f
xcw4 wb vss cparasitic c=6f
xcw5 d12 vss cparasitic c=1f
.ends deser8
