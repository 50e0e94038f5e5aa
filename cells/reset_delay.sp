.subckt reset_delay rst rst_delayed vdd vss
* DELAY
* The delay is an RC on rppd and cap_cmim, which moves less over the corners than a starved
* inverter, and the gates behind it. A reset shorter than about 1 ns leaves the capacitor partly
* charged and gives a shorter delay.
xi1n charge rst vss vss sg13_lv_nmos w=1u l=0.13u
xi1p charge rst vdd vdd sg13_lv_pmos w=4u l=0.13u                      $ about 1 kohm in series with the resistor
xr1 charge ramp vss rppd w=0.5u l=5u                                   $ 2.7 kohm
xc1 ramp vss cap_cmim w=7u l=7u                                        $ 75 fF
xi2n held ramp vss vss sg13_lv_nmos w=0.5u l=0.13u                     $ switches near half the rail
xi2p held ramp vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xi3n released held vss vss sg13_lv_nmos w=1.5u l=0.13u
xi3p released held vdd vdd sg13_lv_pmos w=2.25u l=0.13u

* OR WITH THE UNDELAYED RESET
xi4n rstb rst vss vss sg13_lv_nmos w=1.5u l=0.13u
xi4p rstb rst vdd vdd sg13_lv_pmos w=2.25u l=0.13u
xo1n rst_delayed rstb stack vss sg13_lv_nmos w=5u l=0.13u             $ stacked pair, the six reset gates of a div2_cml and its route
xo2n stack released vss vss sg13_lv_nmos w=5u l=0.13u
xo1p rst_delayed rstb vdd vdd sg13_lv_pmos w=3u l=0.13u
xo2p rst_delayed released vdd vdd sg13_lv_pmos w=3u l=0.13u

* WIRING
xw1 charge vss cparasitic c=2f
xw2 ramp vss cparasitic c=2f
xw3 held vss cparasitic c=1f
xw4 released vss cparasitic c=1f
xw5 rstb vss cparasitic c=1f
.ends reset_delay
