pam4rx lane

* The lane deck runs in a folder of its own, where model/lane.py writes the corner, the cells,
* the transmitter's symbols and the settings next to it. The run uses uic: every rail ramps up
* from zero, because the operating point of the whole lane does not converge.
* The deck runs twice. With start_run=1 it runs the lane as it runs for about 10 ns, without
* the thermal hold and without the CMOS blocks that carry no HBT, and saves every thermal node in
* start.raw. model/lane.py takes each device's mean power over a window of whole 2 GHz periods
* from its thermal node. The lane run itself then holds every thermal node at that power times
* its thermal resistance (thermal.sp) until start_release, so the compare runs at the
* temperatures of the chip in operation.
.include corner.spice
.include cells.spice
.include channel.sp
.include package.sp
.include stimulus.sp
.include settings.sp
.include saves.sp
.include thermal.sp

.func bit(code, weight) {floor(abs(code) / weight) - 2 * floor(abs(code) / (2 * weight))}
.param power_up=1.5n
.param start_release=4.5n
.param reset_release=4.5n
.param word_reset_release=7.6n

* RAILS
xpackage vcc_die vdd_die vss_die package power_up={power_up}
xdecap vcc_die vdd_die vss_die decap
vi_bias_vcc vcc_die vcc_bias 0
xbias vcc_bias vss_die vbt bias

* TRANSMITTER
* The sources are in stimulus.sp. Both sides of each coupling capacitor start where the chip
* holds them, since a capacitor with one side left at 0 V under uic pulls the pad down for a
* microsecond.
rtxp tx_sourcep tx_drivep 50
rtxn tx_sourcen tx_driven 50
ctxp tx_drivep txp 10n
ctxn tx_driven txn 10n
.ic v(tx_drivep)=0 v(tx_driven)=0 v(txp)={pad_common_mode} v(txn)={pad_common_mode}
xchannel txp txn padp padn channel
.ic v(padp)={pad_common_mode} v(padn)={pad_common_mode}

* FRONT END
vi_fe_vcc vcc_die vcc_fe 0
vi_fe_vdd vdd_die vdd_fe 0
vctle2 ctle2 vss_die {vcmos * bit(ctle_code, 4)}
vctle1 ctle1 vss_die {vcmos * bit(ctle_code, 2)}
vctle0 ctle0 vss_die {vcmos * bit(ctle_code, 1)}
* The kit's bondpad model is empty, so each pad is an estimated 25 fF of our own.
xcpadp padp vss_die cparasitic c=25f $ estimated pad and its via stack
xcpadn padn vss_die cparasitic c=25f
xtcoilp padp xp bp vss_die tcoil
xtcoiln padn xn bn vss_die tcoil
xfe xp xn bp bn dp dn ctle2 ctle1 ctle0 vss_die vbt vcc_fe vdd_fe vss_die frontend
xwdp dp vss_die cparasitic c=30f $ route from the front end across the slicer bank
xwdn dn vss_die cparasitic c=30f

* FRONT END START
* The far plates of the switched peaking capacitors bleed to vss through 20 kohm, about 10 ns for
* bit 2. The CTLE's emitters rise by 0.7 V in the power-up and lift these nodes with them, which
* leaves the switch that is on short of gate drive and the peaking low through half the compare.
* They are held at 0 V, where they sit in operation, until start_release. Held to vss_die
* instead, the fast corner stopped with a time step too small in the clock buffer at 0.5 ps.
bstart_switch0p 0 xfe.switch0_p i = -1 * v(xfe.switch0_p) * (time < {start_release})
bstart_switch0n 0 xfe.switch0_n i = -1 * v(xfe.switch0_n) * (time < {start_release})
bstart_switch1p 0 xfe.switch1_p i = -1 * v(xfe.switch1_p) * (time < {start_release})
bstart_switch1n 0 xfe.switch1_n i = -1 * v(xfe.switch1_n) * (time < {start_release})
bstart_switch2p 0 xfe.switch2_p i = -1 * v(xfe.switch2_p) * (time < {start_release})
bstart_switch2n 0 xfe.switch2_n i = -1 * v(xfe.switch2_n) * (time < {start_release})

* BENCH CLOCK
* 8 GHz, 800 mV differential peak to peak open circuit, 50 ohm a side. Its common mode ramps
* with the rails, so the buffer's bases never sit above a rail that is still at zero.
vck_common ck_common 0 pwl(0 0 {power_up} 1.45)
vckp ck_sourcep ck_common pulse(-0.2 0.2 {clock_delay - 10p} 20p 20p 42.5p 125p)
vckn ck_sourcen ck_common pulse(0.2 -0.2 {clock_delay - 10p} 20p 20p 42.5p 125p)
rckp ck_sourcep ckp 50
rckn ck_sourcen ckn 50
vi_ck8_vcc vcc_die vcc_ck8 0
xck8 ckp ckn sclkp sclkn vbt vcc_ck8 vss_die clkbuf_cml slicer=1
xwsclkp sclkp vss_die cparasitic c=100f $ route to six slicers and the first divider
xwsclkn sclkn vss_die cparasitic c=100f

* SLICERS
* I slicers sample on the rising slicer clock, Q slicers on the falling one.
vi_slicers_vcc vcc_die vcc_slicers 0
vi_slicers_vdd vdd_die vdd_slicers 0
xcode_i_low c_i_low6 c_i_low5 c_i_low4 c_i_low3 c_i_low2 c_i_low1 c_i_low0 vss_die code_word code={code_i_low}
xcode_i_mid c_i_mid6 c_i_mid5 c_i_mid4 c_i_mid3 c_i_mid2 c_i_mid1 c_i_mid0 vss_die code_word code={code_i_mid}
xcode_i_high c_i_high6 c_i_high5 c_i_high4 c_i_high3 c_i_high2 c_i_high1 c_i_high0 vss_die code_word code={code_i_high}
xcode_q_low c_q_low6 c_q_low5 c_q_low4 c_q_low3 c_q_low2 c_q_low1 c_q_low0 vss_die code_word code={code_q_low}
xcode_q_mid c_q_mid6 c_q_mid5 c_q_mid4 c_q_mid3 c_q_mid2 c_q_mid1 c_q_mid0 vss_die code_word code={code_q_mid}
xcode_q_high c_q_high6 c_q_high5 c_q_high4 c_q_high3 c_q_high2 c_q_high1 c_q_high0 vss_die code_word code={code_q_high}
xs_i_low dp dn sclkp sclkn c_i_low6 c_i_low5 c_i_low4 c_i_low3 c_i_low2 c_i_low1 c_i_low0 t_i_lowp t_i_lown vbt vcc_slicers vdd_slicers vss_die slicer
xs_i_mid dp dn sclkp sclkn c_i_mid6 c_i_mid5 c_i_mid4 c_i_mid3 c_i_mid2 c_i_mid1 c_i_mid0 t_i_midp t_i_midn vbt vcc_slicers vdd_slicers vss_die slicer
xs_i_high dp dn sclkp sclkn c_i_high6 c_i_high5 c_i_high4 c_i_high3 c_i_high2 c_i_high1 c_i_high0 t_i_highp t_i_highn vbt vcc_slicers vdd_slicers vss_die slicer
xs_q_low dp dn sclkn sclkp c_q_low6 c_q_low5 c_q_low4 c_q_low3 c_q_low2 c_q_low1 c_q_low0 t_q_lowp t_q_lown vbt vcc_slicers vdd_slicers vss_die slicer
xs_q_mid dp dn sclkn sclkp c_q_mid6 c_q_mid5 c_q_mid4 c_q_mid3 c_q_mid2 c_q_mid1 c_q_mid0 t_q_midp t_q_midn vbt vcc_slicers vdd_slicers vss_die slicer
xs_q_high dp dn sclkn sclkp c_q_high6 c_q_high5 c_q_high4 c_q_high3 c_q_high2 c_q_high1 c_q_high0 t_q_highp t_q_highn vbt vcc_slicers vdd_slicers vss_die slicer

* GRAY DECODE
* LSB = t_low XOR t_high. The MSB goes through the same cell with b held at 0 (bp on vbt, bn on
* the rail), so both bits of a phase arrive together.
vi_xor_vcc vcc_die vcc_xor 0
xx_i_lsb t_i_lowp t_i_lown t_i_highp t_i_highn i_lsbp i_lsbn vbt vcc_xor vss_die xor_cml
xx_i_msb t_i_midp t_i_midn vbt vcc_xor i_msbp i_msbn vbt vcc_xor vss_die xor_cml
xx_q_lsb t_q_lowp t_q_lown t_q_highp t_q_highn q_lsbp q_lsbn vbt vcc_xor vss_die xor_cml
xx_q_msb t_q_midp t_q_midn vbt vcc_xor q_msbp q_msbn vbt vcc_xor vss_die xor_cml

* RESETS
vrst rst_source vss_die pwl(0 {vcmos} {reset_release} {vcmos} {reset_release + 20p} 0)
rrst rst_source rst 100
vrstw rstw_source vss_die pwl(0 {vcmos} {word_reset_release} {vcmos} {word_reset_release + 20p} 0)
rrstw rstw_source rstw 100

* CML DIVIDERS AND CLOCK BUFFERS
* The I demultiplexers take the 4 GHz phase that toggles on the 8 GHz fall (qq) and the Q ones
* the phase that toggles on the rise (qi), so each samples its data midway.
* Each stream set has a 2 GHz divider of its own. The I set's toggles on the rising edge of c4i
* and the Q set's on the falling edge of c4q (its inputs crossed). Each edge then comes about one
* divider and buffer delay after its set's 4 GHz bits change, which puts it midway in them. On
* the set's own 4 GHz clock it would land 60 ps early. The first divider leaves reset after both
* of them, so c4q is static low when they let go and the map takes form 0 at any release phase.
* The delay cell is on vdd_die, outside the ammeters, because it draws only leakage once released.
vi_div_vcc vcc_die vcc_div 0
vi_div_vdd vdd_die vdd_div 0
vi_clk_vcc vcc_die vcc_clk 0
xrst_d4 rst rst_d4 vdd_die vss_die reset_delay
xd4 sclkp sclkn rst_d4 d4_ip d4_in d4_qp d4_qn vbt vcc_div vdd_div vss_die div2_cml units=2
xcb4i d4_ip d4_in c4ip c4in vbt vcc_clk vss_die clkbuf_cml
xcb4q d4_qp d4_qn c4qp c4qn vbt vcc_clk vss_die clkbuf_cml
xd2i c4ip c4in rst d2i_ip d2i_in d2i_qp d2i_qn vbt vcc_div vdd_div vss_die div2_cml units=1
xcb2i d2i_ip d2i_in c2ip c2in vbt vcc_clk vss_die clkbuf_cml
xd2q c4qn c4qp rst d2q_ip d2q_in d2q_qp d2q_qn vbt vcc_div vdd_div vss_die div2_cml units=1
xcb2q d2q_ip d2q_in c2qp c2qn vbt vcc_clk vss_die clkbuf_cml
xwrst_d4 rst_d4 vss_die cparasitic c=5f $ delay cell beside the first divider
xwd4ip d4_ip vss_die cparasitic c=20f $ divider outputs to their buffers
xwd4in d4_in vss_die cparasitic c=20f
xwd4qp d4_qp vss_die cparasitic c=20f
xwd4qn d4_qn vss_die cparasitic c=20f
xwd2iip d2i_ip vss_die cparasitic c=20f
xwd2iin d2i_in vss_die cparasitic c=20f
xwd2iqp d2i_qp vss_die cparasitic c=20f
xwd2iqn d2i_qn vss_die cparasitic c=20f
xwd2qip d2q_ip vss_die cparasitic c=20f
xwd2qin d2q_in vss_die cparasitic c=20f
xwd2qqp d2q_qp vss_die cparasitic c=20f
xwd2qqn d2q_qn vss_die cparasitic c=20f
xwc4ip c4ip vss_die cparasitic c=50f $ 4 GHz lines to two demultiplexers and a divider each
xwc4in c4in vss_die cparasitic c=50f
xwc4qp c4qp vss_die cparasitic c=50f
xwc4qn c4qn vss_die cparasitic c=50f
xwc2ip c2ip vss_die cparasitic c=90f $ 2 GHz I line to four demultiplexers and the clock converter
xwc2in c2in vss_die cparasitic c=90f
xwc2qp c2qp vss_die cparasitic c=80f $ 2 GHz Q line to four demultiplexers
xwc2qn c2qn vss_die cparasitic c=80f

* DEMULTIPLEXERS AT 4 GHZ
vi_demux4_vcc vcc_die vcc_demux4 0
xm4_i_msb i_msbp i_msbn c4qp c4qn s4_i_msb_0p s4_i_msb_0n s4_i_msb_1p s4_i_msb_1n vbt vcc_demux4 vss_die demux_cml units=2
xm4_i_lsb i_lsbp i_lsbn c4qp c4qn s4_i_lsb_0p s4_i_lsb_0n s4_i_lsb_1p s4_i_lsb_1n vbt vcc_demux4 vss_die demux_cml units=2
xm4_q_msb q_msbp q_msbn c4ip c4in s4_q_msb_0p s4_q_msb_0n s4_q_msb_1p s4_q_msb_1n vbt vcc_demux4 vss_die demux_cml units=2
xm4_q_lsb q_lsbp q_lsbn c4ip c4in s4_q_lsb_0p s4_q_lsb_0n s4_q_lsb_1p s4_q_lsb_1n vbt vcc_demux4 vss_die demux_cml units=2

* DEMULTIPLEXERS AT 2 GHZ
vi_demux2_vcc vcc_die vcc_demux2 0
xm2_i_msb_0 s4_i_msb_0p s4_i_msb_0n c2ip c2in s2_i_msb_00p s2_i_msb_00n s2_i_msb_01p s2_i_msb_01n vbt vcc_demux2 vss_die demux_cml units=1
xm2_i_msb_1 s4_i_msb_1p s4_i_msb_1n c2ip c2in s2_i_msb_10p s2_i_msb_10n s2_i_msb_11p s2_i_msb_11n vbt vcc_demux2 vss_die demux_cml units=1
xm2_i_lsb_0 s4_i_lsb_0p s4_i_lsb_0n c2ip c2in s2_i_lsb_00p s2_i_lsb_00n s2_i_lsb_01p s2_i_lsb_01n vbt vcc_demux2 vss_die demux_cml units=1
xm2_i_lsb_1 s4_i_lsb_1p s4_i_lsb_1n c2ip c2in s2_i_lsb_10p s2_i_lsb_10n s2_i_lsb_11p s2_i_lsb_11n vbt vcc_demux2 vss_die demux_cml units=1
xm2_q_msb_0 s4_q_msb_0p s4_q_msb_0n c2qp c2qn s2_q_msb_00p s2_q_msb_00n s2_q_msb_01p s2_q_msb_01n vbt vcc_demux2 vss_die demux_cml units=1
xm2_q_msb_1 s4_q_msb_1p s4_q_msb_1n c2qp c2qn s2_q_msb_10p s2_q_msb_10n s2_q_msb_11p s2_q_msb_11n vbt vcc_demux2 vss_die demux_cml units=1
xm2_q_lsb_0 s4_q_lsb_0p s4_q_lsb_0n c2qp c2qn s2_q_lsb_00p s2_q_lsb_00n s2_q_lsb_01p s2_q_lsb_01n vbt vcc_demux2 vss_die demux_cml units=1
xm2_q_lsb_1 s4_q_lsb_1p s4_q_lsb_1n c2qp c2qn s2_q_lsb_10p s2_q_lsb_10n s2_q_lsb_11p s2_q_lsb_11n vbt vcc_demux2 vss_die demux_cml units=1

* CML TO CMOS
* A converter on each of the sixteen 2 GHz outputs, so every demultiplexer output carries its
* follower and route. s2_i_msb_00 goes on to the deser8 of the branch, and the other three of
* xm2_i_msb_0 and xm2_q_msb_0 each drive a deser8 data input stage. The other twelve drive
* their route only.
vi_c2c_vcc vcc_die vcc_c2c 0
vi_c2c_vdd vdd_die vdd_c2c 0
xc2c_s2_i_msb_00 s2_i_msb_00p s2_i_msb_00n b_s2_i_msb_00 vbt vcc_c2c vdd_c2c vss_die cml2cmos
xc2c_s2_i_msb_01 s2_i_msb_01p s2_i_msb_01n b_s2_i_msb_01 vbt vcc_c2c vdd_c2c vss_die cml2cmos
xc2c_s2_q_msb_00 s2_q_msb_00p s2_q_msb_00n b_s2_q_msb_00 vbt vcc_c2c vdd_c2c vss_die cml2cmos
xc2c_s2_q_msb_01 s2_q_msb_01p s2_q_msb_01n b_s2_q_msb_01 vbt vcc_c2c vdd_c2c vss_die cml2cmos
xwb_s2_i_msb_00 b_s2_i_msb_00 vss_die cparasitic c=10f $ converter to its deser8
xwb_s2_i_msb_01 b_s2_i_msb_01 vss_die cparasitic c=10f
xwb_s2_q_msb_00 b_s2_q_msb_00 vss_die cparasitic c=10f
xwb_s2_q_msb_01 b_s2_q_msb_01 vss_die cparasitic c=10f
xc2c_s2_i_msb_10 s2_i_msb_10p s2_i_msb_10n b_s2_i_msb_10 vbt vcc_c2c vdd_c2c vss_die cml2cmos
xc2c_s2_i_msb_11 s2_i_msb_11p s2_i_msb_11n b_s2_i_msb_11 vbt vcc_c2c vdd_c2c vss_die cml2cmos
xc2c_s2_i_lsb_00 s2_i_lsb_00p s2_i_lsb_00n b_s2_i_lsb_00 vbt vcc_c2c vdd_c2c vss_die cml2cmos
xc2c_s2_i_lsb_01 s2_i_lsb_01p s2_i_lsb_01n b_s2_i_lsb_01 vbt vcc_c2c vdd_c2c vss_die cml2cmos
xc2c_s2_i_lsb_10 s2_i_lsb_10p s2_i_lsb_10n b_s2_i_lsb_10 vbt vcc_c2c vdd_c2c vss_die cml2cmos
xc2c_s2_i_lsb_11 s2_i_lsb_11p s2_i_lsb_11n b_s2_i_lsb_11 vbt vcc_c2c vdd_c2c vss_die cml2cmos
xc2c_s2_q_msb_10 s2_q_msb_10p s2_q_msb_10n b_s2_q_msb_10 vbt vcc_c2c vdd_c2c vss_die cml2cmos
xc2c_s2_q_msb_11 s2_q_msb_11p s2_q_msb_11n b_s2_q_msb_11 vbt vcc_c2c vdd_c2c vss_die cml2cmos
xc2c_s2_q_lsb_00 s2_q_lsb_00p s2_q_lsb_00n b_s2_q_lsb_00 vbt vcc_c2c vdd_c2c vss_die cml2cmos
xc2c_s2_q_lsb_01 s2_q_lsb_01p s2_q_lsb_01n b_s2_q_lsb_01 vbt vcc_c2c vdd_c2c vss_die cml2cmos
xc2c_s2_q_lsb_10 s2_q_lsb_10p s2_q_lsb_10n b_s2_q_lsb_10 vbt vcc_c2c vdd_c2c vss_die cml2cmos
xc2c_s2_q_lsb_11 s2_q_lsb_11p s2_q_lsb_11n b_s2_q_lsb_11 vbt vcc_c2c vdd_c2c vss_die cml2cmos
xwb_s2_i_msb_10 b_s2_i_msb_10 vss_die cparasitic c=10f
xwb_s2_i_msb_11 b_s2_i_msb_11 vss_die cparasitic c=10f
xwb_s2_i_lsb_00 b_s2_i_lsb_00 vss_die cparasitic c=10f
xwb_s2_i_lsb_01 b_s2_i_lsb_01 vss_die cparasitic c=10f
xwb_s2_i_lsb_10 b_s2_i_lsb_10 vss_die cparasitic c=10f
xwb_s2_i_lsb_11 b_s2_i_lsb_11 vss_die cparasitic c=10f
xwb_s2_q_msb_10 b_s2_q_msb_10 vss_die cparasitic c=10f
xwb_s2_q_msb_11 b_s2_q_msb_11 vss_die cparasitic c=10f
xwb_s2_q_lsb_00 b_s2_q_lsb_00 vss_die cparasitic c=10f
xwb_s2_q_lsb_01 b_s2_q_lsb_01 vss_die cparasitic c=10f
xwb_s2_q_lsb_10 b_s2_q_lsb_10 vss_die cparasitic c=10f
xwb_s2_q_lsb_11 b_s2_q_lsb_11 vss_die cparasitic c=10f
* The start run leaves out the CMOS blocks, which carry no HBT and do not change the power of
* any (doc/failures/lane-thermal-transient.md).
.if (start_run == 0)
xmd1n_i_msb_01 d1_i_msb_01 b_s2_i_msb_01 vss_die vss_die sg13_lv_nmos w=0.3u l=0.13u $ deser8 xd1 and the xd2 it drives
xmd1p_i_msb_01 d1_i_msb_01 b_s2_i_msb_01 vdd_die vdd_die sg13_lv_pmos w=0.45u l=0.13u
xmd2n_i_msb_01 d2_i_msb_01 d1_i_msb_01 vss_die vss_die sg13_lv_nmos w=0.3u l=0.13u
xmd2p_i_msb_01 d2_i_msb_01 d1_i_msb_01 vdd_die vdd_die sg13_lv_pmos w=0.45u l=0.13u
xmd1n_q_msb_00 d1_q_msb_00 b_s2_q_msb_00 vss_die vss_die sg13_lv_nmos w=0.3u l=0.13u
xmd1p_q_msb_00 d1_q_msb_00 b_s2_q_msb_00 vdd_die vdd_die sg13_lv_pmos w=0.45u l=0.13u
xmd2n_q_msb_00 d2_q_msb_00 d1_q_msb_00 vss_die vss_die sg13_lv_nmos w=0.3u l=0.13u
xmd2p_q_msb_00 d2_q_msb_00 d1_q_msb_00 vdd_die vdd_die sg13_lv_pmos w=0.45u l=0.13u
xmd1n_q_msb_01 d1_q_msb_01 b_s2_q_msb_01 vss_die vss_die sg13_lv_nmos w=0.3u l=0.13u
xmd1p_q_msb_01 d1_q_msb_01 b_s2_q_msb_01 vdd_die vdd_die sg13_lv_pmos w=0.45u l=0.13u
xmd2n_q_msb_01 d2_q_msb_01 d1_q_msb_01 vss_die vss_die sg13_lv_nmos w=0.3u l=0.13u
xmd2p_q_msb_01 d2_q_msb_01 d1_q_msb_01 vdd_die vdd_die sg13_lv_pmos w=0.45u l=0.13u
.endif

* CMOS CLOCKS
vi_clockc2c_vcc vcc_die vcc_clockc2c 0
vi_clockc2c_vdd vdd_die vdd_clockc2c 0
vi_trees_vdd vdd_die vdd_trees 0
vi_wordclock_vdd vdd_die vdd_wordclock 0
xc2c_clock c2ip c2in clk2g_converter vbt vcc_clockc2c vdd_clockc2c vss_die cml2cmos_clock
.if (start_run == 0)
xtree2g clk2g_converter clk2g vdd_trees vss_die clkbuf_cmos
xwordclock clk2g_converter rstw clk250_divider clk125 vdd_wordclock vss_die div_cmos
xtree250 clk250_divider clk250 vdd_trees vss_die clkbuf_cmos
xwclk2g clk2g vss_die cparasitic c=150f $ route to sixteen deser8
xwclk250 clk250 vss_die cparasitic c=150f
xwclk125 clk125 vss_die cparasitic c=20f
.endif

* DESERIALISER OF THE BRANCH
vi_deser_vdd vdd_die vdd_deser 0
.if (start_run == 0)
xdeser b_s2_i_msb_00 clk2g clk250 w7 w6 w5 w4 w3 w2 w1 w0 vdd_deser vss_die deser8
.endif

* CLOCK INPUTS OF THE OTHER FIFTEEN DESER8
* The first two inverters of the shift clock (xg1, xg2) and of the word clock (xb1, xb2) of
* deser8, each fifteen times by width and fingers. Their current is counted in the branch's.
.if (start_run == 0)
xmg1n load_g1 clk2g vss_die vss_die sg13_lv_nmos w=7.5u l=0.13u ng=15
xmg1p load_g1 clk2g vdd_die vdd_die sg13_lv_pmos w=11.25u l=0.13u ng=15
xmg2n load_g2 load_g1 vss_die vss_die sg13_lv_nmos w=15u l=0.13u ng=15
xmg2p load_g2 load_g1 vdd_die vdd_die sg13_lv_pmos w=22.5u l=0.13u ng=15
xmb1n load_b1 clk250 vss_die vss_die sg13_lv_nmos w=22.5u l=0.13u ng=15
xmb1p load_b1 clk250 vdd_die vdd_die sg13_lv_pmos w=33.75u l=0.13u ng=15
xmb2n load_b2 load_b1 vss_die vss_die sg13_lv_nmos w=30u l=0.13u ng=15
xmb2p load_b2 load_b1 vdd_die vdd_die sg13_lv_pmos w=45u l=0.13u ng=15
.endif

* DAC CODE
* A static word from the register block, code6 the sign (1 for a positive threshold).
.subckt code_word c6 c5 c4 c3 c2 c1 c0 vss code=0
v6 c6 vss {code > 0 ? vcmos : 0}
v5 c5 vss {vcmos * bit(code, 32)}
v4 c4 vss {vcmos * bit(code, 16)}
v3 c3 vss {vcmos * bit(code, 8)}
v2 c2 vss {vcmos * bit(code, 4)}
v1 c1 vss {vcmos * bit(code, 2)}
v0 c0 vss {vcmos * bit(code, 1)}
.ends code_word

.csparam stop={stop}
.csparam max_step={max_step}
.csparam start_run={start_run}

.control
if start_run > 0
  tran 10p $&stop 0 $&max_step uic
  write start.raw
  quit
end
save v(dp) v(dn) v(padp) v(sclkp) v(sclkn) v(c4ip) v(c4in) v(c4qp) v(c4qn) v(c2ip) v(c2in) v(c2qp) v(c2qn)
+ v(clk2g) v(clk250) v(clk2g_converter) v(rstw) v(vcc_die) v(vdd_die) v(vss_die)
+ v(i_msbp) v(i_msbn) v(i_lsbp) v(i_lsbn) v(q_msbp) v(q_msbn) v(q_lsbp) v(q_lsbn)
+ v(s4_i_msb_0p) v(s4_i_msb_0n) v(s4_i_msb_1p) v(s4_i_msb_1n) v(s4_i_lsb_0p) v(s4_i_lsb_0n) v(s4_i_lsb_1p) v(s4_i_lsb_1n)
+ v(s4_q_msb_0p) v(s4_q_msb_0n) v(s4_q_msb_1p) v(s4_q_msb_1n) v(s4_q_lsb_0p) v(s4_q_lsb_0n) v(s4_q_lsb_1p) v(s4_q_lsb_1n)
+ v(s2_i_msb_00p) v(s2_i_msb_00n) v(s2_i_msb_01p) v(s2_i_msb_01n) v(s2_i_msb_10p) v(s2_i_msb_10n) v(s2_i_msb_11p) v(s2_i_msb_11n)
+ v(s2_i_lsb_00p) v(s2_i_lsb_00n) v(s2_i_lsb_01p) v(s2_i_lsb_01n) v(s2_i_lsb_10p) v(s2_i_lsb_10n) v(s2_i_lsb_11p) v(s2_i_lsb_11n)
+ v(s2_q_msb_00p) v(s2_q_msb_00n) v(s2_q_msb_01p) v(s2_q_msb_01n) v(s2_q_msb_10p) v(s2_q_msb_10n) v(s2_q_msb_11p) v(s2_q_msb_11n)
+ v(s2_q_lsb_00p) v(s2_q_lsb_00n) v(s2_q_lsb_01p) v(s2_q_lsb_01n) v(s2_q_lsb_10p) v(s2_q_lsb_10n) v(s2_q_lsb_11p) v(s2_q_lsb_11n)
+ v(b_s2_i_msb_00) v(b_s2_q_msb_00) v(xdeser.d12) v(xdeser.fa) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7)
+ i(vi_fe_vcc) i(vi_fe_vdd) i(vi_bias_vcc) i(vi_ck8_vcc) i(vi_slicers_vcc) i(vi_slicers_vdd) i(vi_xor_vcc)
+ i(vi_div_vcc) i(vi_div_vdd) i(vi_clk_vcc) i(vi_demux4_vcc) i(vi_demux2_vcc) i(vi_c2c_vcc) i(vi_c2c_vdd)
+ i(vi_clockc2c_vcc) i(vi_clockc2c_vdd) i(vi_trees_vdd) i(vi_wordclock_vdd) i(vi_deser_vdd)
tran 0.5p $&stop 0 $&max_step uic
write lane.raw
.endc
.end
