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
