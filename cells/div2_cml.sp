.subckt div2_cml clkp clkn rst qip qin qqp qqn vbt vcc vdd vss units=2
* units sets each latch tail in 0.25 mA bias units, 2 for 8 GHz in and 1 for 4 GHz in
* qi toggles on the rising clock edge and qq on the falling one, so qq lags qi by a quarter period
* rst=1 holds qi=0 and qq=0. After rst falls the first edge is qi rising, then qq rising.

* LATCH A, TRANSPARENT WHILE CLK IS HIGH
xqa1 ap bp atrack vss npn13G2 Nx=1                                     $ smallest device, fastest at 0.5 mA
xqa2 an bn atrack vss npn13G2 Nx=1
xqa3 ap an ahold vss npn13G2 Nx=1
xqa4 an ap ahold vss npn13G2 Nx=1
xqa5 atrack clkp atail vss npn13G2 Nx=1
xqa6 ahold clkn atail vss npn13G2 Nx=1
* The loads go straight to vcc, so the outputs sit above the usual 1.45 V clock level.
* The clock buffers they drive need that headroom for their tails at the cold corner.
xra1 vcc ap vss rppd w={units * 1u} l=2.64u                            $ 750 ohm per unit, 185 mV swing, so no pair is forward biased by more than 0.2 V
xra2 vcc an vss rppd w={units * 1u} l=2.64u

* LATCH B, TRANSPARENT WHILE CLK IS LOW
xqb1 bp an btrack vss npn13G2 Nx=1
xqb2 bn ap btrack vss npn13G2 Nx=1
xqb3 bp bn bhold vss npn13G2 Nx=1
xqb4 bn bp bhold vss npn13G2 Nx=1
xqb5 btrack clkn btail vss npn13G2 Nx=1
xqb6 bhold clkp btail vss npn13G2 Nx=1
xrb1 vcc bp vss rppd w={units * 1u} l=2.64u
xrb2 vcc bn vss rppd w={units * 1u} l=2.64u

* TAILS AND RESET
* In reset the tail base is grounded and the same current is pulled from the p collector instead.
* The latches then sit at their normal levels with q=0, which keeps every junction out of saturation.
* The tail and force share the foot, so whichever base is higher takes the current. On release
* rstb rises slowly through a weak pull-up, so the tail base is at vbt before the force base falls
* and the latch current is never off. Otherwise the latches settle near the balanced point.
xqa7 atail abase afoot vss npn13G2 Nx={units}                          $ one device per bias unit
xqa8 ap aforce afoot vss npn13G2 Nx={units}
xra3 afoot vss vss rppd w={units * 2u} l=2.9u                          $ 400 ohm per unit, 0.1 V
xqb7 btail bbase bfoot vss npn13G2 Nx={units}
xqb8 bp bforce bfoot vss npn13G2 Nx={units}
xrb3 bfoot vss vss rppd w={units * 2u} l=2.9u

* BASE SWITCHES
xma1 abase rst vbt vdd sg13_lv_pmos w=4u l=0.13u                       $ a few mV of base current drop
xma2 abase rst vss vss sg13_lv_nmos w=0.5u l=0.13u                     $ only holds a base low
xma3 aforce rstb vbt vdd sg13_lv_pmos w=1u l=0.13u                     $ small, so the rstb edge kicks the base little
xma4 aforce rstb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmb1 bbase rst vbt vdd sg13_lv_pmos w=4u l=0.13u
xmb2 bbase rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xmb3 bforce rstb vbt vdd sg13_lv_pmos w=1u l=0.13u
xmb4 bforce rstb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmi1 rstb rst vdd vdd sg13_lv_pmos w=0.5u l=0.5u                        $ weak on purpose, delays the release of the force
xmi2 rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u                      $ reset is applied at once

* FOLLOWERS
xqo1 vcc ap qip vss npn13G2 Nx=1                                      $ light load, smallest device
xqo2 vcc an qin vss npn13G2 Nx=1
xqo3 vcc bp qqp vss npn13G2 Nx=1
xqo4 vcc bn qqn vss npn13G2 Nx=1
xqo5 qip vbt oip vss npn13G2 Nx=1                                      $ 0.25 mA is enough for one clock buffer input
xqo6 qin vbt oin vss npn13G2 Nx=1
xqo7 qqp vbt oqp vss npn13G2 Nx=1
xqo8 qqn vbt oqn vss npn13G2 Nx=1
xro5 oip vss vss rppd w=2u l=2.9u                                     $ 400 ohm, one bias unit
xro6 oin vss vss rppd w=2u l=2.9u
xro7 oqp vss vss rppd w=2u l=2.9u
xro8 oqn vss vss rppd w=2u l=2.9u

* WIRING
xw1 ap vss cparasitic c=8f
xw2 an vss cparasitic c=8f
xw3 bp vss cparasitic c=8f
xw4 bn vss cparasitic c=8f
xw5 atail vss cparasitic c=2f
xw6 btail vss cparasitic c=2f
xw7 rstb vss cparasitic c=3f
xw8 abase vss cparasitic c=3f
xw9 bbase vss cparasitic c=3f
.ends div2_cml
