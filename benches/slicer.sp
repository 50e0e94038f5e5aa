pam4rx slicer

* One slicer on its own rails, with its data and clock through their source impedances and the
* XOR input as load. model/slicer_measure.py writes the data and code sources and the levels.
.include corner.spice
.include cells.spice
.include stimulus.sp
.include settings.sp

* RAILS
vcc vcc 0 {vdd}
vdd vdd 0 {vcmos}
xbias vcc 0 vbt bias
vsupply vcc vcc_slicer 0

* DATA
* vinp and vinn in stimulus.sp each carry half the differential input on top of the common mode.
vdata data_common 0 {data_common}
rinp inp_source inp 200 $ about one CTLE collector load
rinn inn_source inn 200 $ about one CTLE collector load

* CLOCK
vclkp clkp_source 0 pulse({clock_common - clock_swing / 2} {clock_common + clock_swing / 2} {clock_delay}
+ {clock_edge} {clock_edge} {clock_period / 2 - clock_edge} {clock_period})
vclkn clkn_source 0 pulse({clock_common + clock_swing / 2} {clock_common - clock_swing / 2} {clock_delay}
+ {clock_edge} {clock_edge} {clock_period / 2 - clock_edge} {clock_period})
rclkp clkp_source clkp 50
rclkn clkn_source clkn 50

* SLICER
xslicer inp inn clkp clkn code6 code5 code4 code3 code2 code1 code0 qp qn vbt vcc_slicer vdd 0 slicer

* XOR INPUT AND WIRE
xqloadp vcc qp follow_p 0 npn13G2 Nx=1 $ one unit device, as the XOR input follower
xqloadn vcc qn follow_n 0 npn13G2 Nx=1 $ one unit device, as the XOR input follower
xqsinkp follow_p vbt sink_p 0 npn13G2 Nx=1 $ one bias unit
xqsinkn follow_n vbt sink_n 0 npn13G2 Nx=1 $ one bias unit
xrsinkp sink_p 0 0 rppd w=1u l=1.27u $ about 0.3 mA at 0.1 V
xrsinkn sink_n 0 0 rppd w=1u l=1.27u $ about 0.3 mA at 0.1 V
xcxorp qp 0 cparasitic c=20f $ rest of the XOR input
xcxorn qn 0 cparasitic c=20f $ rest of the XOR input
xcwirep qp 0 cparasitic c=30f $ route to the XOR
xcwiren qn 0 cparasitic c=30f $ route to the XOR

.csparam stop={stop}
.control
tran 2p $&stop 0 2p
set filetype=binary
write slicer.raw all
.endc
.end
