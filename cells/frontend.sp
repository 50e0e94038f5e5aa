.subckt frontend xp xn bp bn outp outn ctle2 ctle1 ctle0 trim vbt vcc vdd vss

* CLAMPS AT THE CENTRE TAPS
xmclampnp xp vss vss vss sg13_hv_nmos w=300u l=0.5u ng=30 $ with the rest at x, fills C_L to 250 fF
xmclampnn xn vss vss vss sg13_hv_nmos w=300u l=0.5u ng=30 $ as xmclampnp
xmclamppp xp vcc vcc vcc sg13_hv_pmos w=123u l=0.5u ng=12 $ as xmclampnp
xmclamppn xn vcc vcc vcc sg13_hv_pmos w=123u l=0.5u ng=12 $ as xmclampnp

* CENTRE TAP COMPENSATION
* Every junction at x is smallest at the fast corner and largest at the slow one, which spreads C_L
* by 10%. An inverted hv gate moves the other way, and 60 fF of it brings the spread down to 6%.
xmgatecapp vss xp vss vss sg13_hv_nmos w=6.6u l=2u $ 60 fF of gate oxide
xmgatecapn vss xn vss vss sg13_hv_nmos w=6.6u l=2u $ as xmgatecapp

* TERMINATION
xrtermp bp cm vss rppd w=20u l=3.43u $ 48.1 ohm, R_T less the coil's 2 x 0.945 ohm
xrtermn bn cm vss rppd w=20u l=3.43u $ as xrtermp
xccm cm vss cap_cmim w=40u l=40u $ 2.4 pF, with the divider filters vcc noise above 60 MHz

* COMMON-MODE BIAS
xrcmtop vcc cm vss rppd w=1u l=6.6u $ 1.8 kohm, 0.5 mA keeps the drop from base current near 12 mV
xrcmbottom cm vss vss rppd w=1u l=12u $ 3.2 kohm, sets cm near 1.6 V

* CTLE PAIR
xqp outn xp emitter_p vss npn13G2 Nx=6 $ Nx=6 keeps the internal emitter resistance small against the degeneration
xqn outp xn emitter_n vss npn13G2 Nx=6 $ as xqp

* NEUTRALISATION
* In trim the main pair is off, but its collector-base capacitance still carries every input edge to
* the loads. A device with base and emitter shorted, from each base to the other load, cancels it.
xqneutralp outp xp xp vss npn13G2 Nx=6 $ matches the collector-base capacitance of xqp
xqneutraln outn xn xn vss npn13G2 Nx=6 $ as xqneutralp

* LOADS
xrloadp vcc outp vss rppd w=8u l=2.42u $ 87.5 ohm, puts the slicer inputs 0.34 V below vcc at 4 mA
xrloadn vcc outn vss rppd w=8u l=2.42u $ as xrloadp

* DEGENERATION
xrdegen emitter_p emitter_n vss rppd w=4u l=2.68u $ 192 ohm, a DC gain of -2.3 dB against the loads

* LOW-FREQUENCY SHELF
xrshelfp emitter_p shelf_p vss rppd w=1u l=1.8u $ half of 1.1 kohm, a shelf of about 1.2 dB
xrshelfn emitter_n shelf_n vss rppd w=1u l=1.8u $ as xrshelfp
xcshelf shelf_p shelf_n cap_cmim w=15.5u l=15.5u $ 360 fF puts the shelf near 400 MHz

* PEAKING
* The switch of each bit sits between its two capacitors, where the differential signal is nearly
* zero. Bleeders hold its channel at vss, so the gate gets the whole of vdd.
xcpeak emitter_p emitter_n cap_cmim w=8.9u l=8.9u $ 120 fF, the peaking at code 0
xcpeak0p emitter_p switch0_p cap_cmim w=8.9u l=8.9u $ 120 fF a side, 60 fF across the emitters
xcpeak0n emitter_n switch0_n cap_cmim w=8.9u l=8.9u $ as xcpeak0p
xmpeak0 switch0_p ctle0 switch0_n vss sg13_hv_nmos w=60u l=0.45u ng=12 $ 130 ohm at the slow corner, a pole above 20 GHz
xrbleed0p switch0_p vss vss rhigh w=0.5u l=7.4u $ 20 kohm, far above the capacitor's reactance at 100 MHz
xrbleed0n switch0_n vss vss rhigh w=0.5u l=7.4u $ as xrbleed0p
xcpeak1p emitter_p switch1_p cap_cmim w=12.6u l=12.6u $ twice bit 0
xcpeak1n emitter_n switch1_n cap_cmim w=12.6u l=12.6u $ as xcpeak1p
xmpeak1 switch1_p ctle1 switch1_n vss sg13_hv_nmos w=120u l=0.45u ng=24 $ twice bit 0
xrbleed1p switch1_p vss vss rhigh w=0.5u l=7.4u $ as xrbleed0p
xrbleed1n switch1_n vss vss rhigh w=0.5u l=7.4u $ as xrbleed0p
xcpeak2p emitter_p switch2_p cap_cmim w=17.9u l=17.9u $ four times bit 0
xcpeak2n emitter_n switch2_n cap_cmim w=17.9u l=17.9u $ as xcpeak2p
xmpeak2 switch2_p ctle2 switch2_n vss sg13_hv_nmos w=240u l=0.45u ng=48 $ four times bit 0
xrbleed2p switch2_p vss vss rhigh w=0.5u l=7.4u $ as xrbleed0p
xrbleed2n switch2_n vss vss rhigh w=0.5u l=7.4u $ as xrbleed0p

* CTLE TAILS
* The tails and the degeneration carry the current in both modes, so trim sees their mismatch as
* operation does.
xqtailp1 emitter_p vbt tail_emitter_p1 vss npn13G2 Nx=8 $ 2 mA, eight bias units
xrtailp1 tail_emitter_p1 vss vss rppd w=2u l=2.9u m=8 $ eight units of the bias cell's 400 ohm
xqtailp2 emitter_p vbt tail_emitter_p2 vss npn13G2 Nx=8 $ as xqtailp1
xrtailp2 tail_emitter_p2 vss vss rppd w=2u l=2.9u m=8 $ as xrtailp1
xqtailn1 emitter_n vbt tail_emitter_n1 vss npn13G2 Nx=8 $ as xqtailp1
xrtailn1 tail_emitter_n1 vss vss rppd w=2u l=2.9u m=8 $ as xrtailp1
xqtailn2 emitter_n vbt tail_emitter_n2 vss npn13G2 Nx=8 $ as xqtailp1
xrtailn2 tail_emitter_n2 vss vss rppd w=2u l=2.9u m=8 $ as xrtailp1
xcvbt vbt vss cap_cmim w=18u l=18u $ 0.5 pF, local decoupling of the tail bases

* TRIM PAIR
* A copy of the CTLE pair on the same emitters, with both bases on one node. In trim that node sits
* 0.5 to 0.7 V above cm, so the copy takes the tail current and the main pair is cut off even at
* the peaks of a transmitter that keeps sending. The loads then see a pair with its inputs shorted.
xqdummyp outn dummy_base emitter_p vss npn13G2 Nx=6 $ as xqp, at the same current density
xqdummyn outp dummy_base emitter_n vss npn13G2 Nx=6 $ as xqdummyp

* TRIM BASE
xrdummytop vcc dummy_base vss rhigh w=1u l=3u $ 4 kohm, with xrdummybottom 0.9 of vcc
xrdummybottom dummy_base vss vss rhigh w=0.5u l=13.3u $ 36 kohm, the base current drops 10 to 110 mV
xminvp operate trim vdd vdd sg13_lv_pmos w=2u l=0.13u $ minimum inverter, drives a static gate only
xminvn operate trim vss vss sg13_lv_nmos w=1u l=0.13u $ as xminvp
xmdummyoff dummy_base operate vss vss sg13_hv_nmos w=20u l=0.45u ng=4 $ 170 to 630 ohm, holds the bases at 0.1 to 0.3 V in operation

.ends frontend
