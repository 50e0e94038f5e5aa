.subckt div_cmos_flop d ck ckb rst rstb q vdd vss
* MASTER
* A NAND here and a NOR in the slave clear q while rst is high, whatever the clock does.
xtn1 d ckb m vss sg13_lv_nmos w=0.3u l=0.13u $ twice minimum, to write through the keeper
xtp1 d ck m vdd sg13_lv_pmos w=0.3u l=0.13u
xan1 mb m a1 vss sg13_lv_nmos w=0.45u l=0.13u $ stacked pair, 1.5 times the inverter width
xan2 a1 rstb vss vss sg13_lv_nmos w=0.45u l=0.13u
xap1 mb m vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xap2 mb rstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* keepers at minimum width, so the pass gates overdrive them
xkn1 m ck k1 vss sg13_lv_nmos w=0.15u l=0.13u
xkn2 k1 mb vss vss sg13_lv_nmos w=0.15u l=0.13u
xkp1 m ckb k2 vdd sg13_lv_pmos w=0.15u l=0.13u
xkp2 k2 mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* SLAVE
xtn2 mb ck s vss sg13_lv_nmos w=0.3u l=0.13u
xtp2 mb ckb s vdd sg13_lv_pmos w=0.3u l=0.13u
xon1 q s vss vss sg13_lv_nmos w=0.3u l=0.13u
xon2 q rst vss vss sg13_lv_nmos w=0.3u l=0.13u
xop1 q s o1 vdd sg13_lv_pmos w=0.9u l=0.13u $ stacked pair, twice the inverter width
xop2 o1 rst vdd vdd sg13_lv_pmos w=0.9u l=0.13u
xkn3 s ckb k3 vss sg13_lv_nmos w=0.15u l=0.13u
xkn4 k3 q vss vss sg13_lv_nmos w=0.15u l=0.13u
xkp3 s ck k4 vdd sg13_lv_pmos w=0.15u l=0.13u
xkp4 k4 q vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* WIRING
xcw1 m vss cparasitic c=0.5f
xcw2 s vss cparasitic c=0.5f
.ends div_cmos_flop

.subckt div_cmos clk rst clk250 clk125 vdd vss
* CLOCK AND RESET BUFFERS
xc1n cb clk vss vss sg13_lv_nmos w=2u l=0.13u $ twelve flip-flops, the next stage and 5 fF of wire
xc1p cb clk vdd vdd sg13_lv_pmos w=3u l=0.13u
xc2n ca cb vss vss sg13_lv_nmos w=2.5u l=0.13u $ twelve flip-flops and 5 fF of wire
xc2p ca cb vdd vdd sg13_lv_pmos w=3.75u l=0.13u
xr1n rb rst vss vss sg13_lv_nmos w=0.3u l=0.13u $ reset is static, so small
xr1p rb rst vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xr2n ra rb vss vss sg13_lv_nmos w=0.3u l=0.13u
xr2p ra rb vdd vdd sg13_lv_pmos w=0.45u l=0.13u

* DIVIDE BY 8
* Four-stage Johnson ring, cleared to 0000. clk250 is high in reset, and its first rising edge comes
* on the eighth clk rising edge after rst falls.
xa0 a3b ca cb ra rb a0 vdd vss div_cmos_flop
xa1 a0 ca cb ra rb a1 vdd vss div_cmos_flop
xa2 a1 ca cb ra rb a2 vdd vss div_cmos_flop
xa3 a2 ca cb ra rb a3 vdd vss div_cmos_flop
xa4n a3b a3 vss vss sg13_lv_nmos w=0.3u l=0.13u $ closes the ring, kept apart from the output load
xa4p a3b a3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xa5n clk250 a3 vss vss sg13_lv_nmos w=1u l=0.13u $ drives the deserialisers' word clock and wire
xa5p clk250 a3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u

* DIVIDE BY 16
* Eight-stage ring from the same clock and reset. Its rising edges land on every second rising edge
* of clk250 with no gate between, so the two outputs match within the difference of their loads.
xb0 b7b ca cb ra rb b0 vdd vss div_cmos_flop
xb1 b0 ca cb ra rb b1 vdd vss div_cmos_flop
xb2 b1 ca cb ra rb b2 vdd vss div_cmos_flop
xb3 b2 ca cb ra rb b3 vdd vss div_cmos_flop
xb4 b3 ca cb ra rb b4 vdd vss div_cmos_flop
xb5 b4 ca cb ra rb b5 vdd vss div_cmos_flop
xb6 b5 ca cb ra rb b6 vdd vss div_cmos_flop
xb7 b6 ca cb ra rb b7 vdd vss div_cmos_flop
xb8n b7b b7 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb8p b7b b7 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xb9n clk125 b7 vss vss sg13_lv_nmos w=1u l=0.13u $ same as the clk250 driver
xb9p clk125 b7 vdd vdd sg13_lv_pmos w=1.5u l=0.13u

* WIRING
xcw1 ca vss cparasitic c=5f
xcw2 cb vss cparasitic c=5f
.ends div_cmos
