.subckt slicer inp inn clkp clkn code6 code5 code4 code3 code2 code1 code0 qp qn vbt vcc vdd vss

* INPUT STAGE
* The stage runs continuously, so the DAC imbalance on its split tails never follows the
* clock. A threshold set on clocked tails falls to about half while the clock crosses.
* The kit draws HBT area mismatch per instance whatever its Nx, so only the count of
* instances lowers the offset.
xqinpa stage_n inp emitter_p vss npn13G2 Nx=1           ; three a side, 0.17 mA each at balance
xqinpb stage_n inp emitter_p vss npn13G2 Nx=1
xqinpc stage_n inp emitter_p vss npn13G2 Nx=1
xqinna stage_p inn emitter_n vss npn13G2 Nx=1
xqinnb stage_p inn emitter_n vss npn13G2 Nx=1
xqinnc stage_p inn emitter_n vss npn13G2 Nx=1
xrdegen emitter_p emitter_n vss rppd w=4u l=9.3u        ; 620 ohm, with the 16 uA LSB it sets the 4.7 mV step
xrshiftin vcc stage_top vss rppd w=6u l=1.58u           ; 80 ohm, drops 0.08 V at 1 mA
xrloadinp stage_top stage_p vss rppd w=4u l=3.58u       ; 250 ohm for 0.25 V at 1 mA, 14 um2 for matching
xrloadinn stage_top stage_n vss rppd w=4u l=3.58u

* MASTER
xqtrackpa master_n stage_p master_track vss npn13G2 Nx=1    ; two a side, a third slows the input stage too much
xqtrackpb master_n stage_p master_track vss npn13G2 Nx=1
xqtrackna master_p stage_n master_track vss npn13G2 Nx=1
xqtracknb master_p stage_n master_track vss npn13G2 Nx=1
* The dummies return the track pair's collector-base charge to the input stage with the
* opposite sign, so the master's swing does not kick the threshold.
xqneutmpa master_p stage_p stage_p vss npn13G2 Nx=1     ; matches one track device, emitter on base so it never conducts
xqneutmpb master_p stage_p stage_p vss npn13G2 Nx=1
xqneutmna master_n stage_n stage_n vss npn13G2 Nx=1
xqneutmnb master_n stage_n stage_n vss npn13G2 Nx=1
xqlatchpa master_p master_n master_latch vss npn13G2 Nx=1   ; two a side, its offset is divided by both earlier gains
xqlatchpb master_p master_n master_latch vss npn13G2 Nx=1
xqlatchna master_n master_p master_latch vss npn13G2 Nx=1
xqlatchnb master_n master_p master_latch vss npn13G2 Nx=1
xqmtrack master_track clkn master_tail vss npn13G2 Nx=2 ; 0.8 mA at low density, so the tail keeps more of the cold-corner headroom
xqmhold master_latch clkp master_tail vss npn13G2 Nx=2
xqmtail master_tail vbt master_emitter vss npn13G2 Nx=3 ; 0.8 mA, about three bias units
xrmtail master_emitter vss vss rppd w=4u l=1.65u        ; 125 ohm for 0.1 V
xrshiftm vcc master_top vss rppd w=4u l=1.45u           ; 112 ohm, drops 0.09 V
xrloadmp master_top master_p vss rppd w=2u l=1.18u      ; 188 ohm for 0.15 V, fast enough to regenerate 4 mV at the slow corner
xrloadmn master_top master_n vss rppd w=2u l=1.18u

* SLAVE
xqslavep slave_n master_p slave_track vss npn13G2 Nx=1  ; 0.4 mA fits Nx=1
xqslaven slave_p master_n slave_track vss npn13G2 Nx=1
* Same dummies as in the master. Without them the slave output kicked the master as it
* decided, which gave 11 mV of hysteresis.
xqneutp slave_p master_p master_p vss npn13G2 Nx=1      ; matches xqslavep
xqneutn slave_n master_n master_n vss npn13G2 Nx=1
xqslatchp slave_p slave_n slave_latch vss npn13G2 Nx=1
xqslatchn slave_n slave_p slave_latch vss npn13G2 Nx=1
xqstrack slave_track clkp slave_tail vss npn13G2 Nx=2   ; same as the master clock devices for equal clock load
xqshold slave_latch clkn slave_tail vss npn13G2 Nx=2
xqstail slave_tail vbt slave_emitter vss npn13G2 Nx=2   ; 0.4 mA, about two bias units
xrstail slave_emitter vss vss rppd w=4u l=3.3u          ; 232 ohm, 0.1 V over 0.4 mA at the lower density
xrshifts vcc slave_top vss rppd w=4u l=5.5u             ; 375 ohm, drops 0.15 V so the output pair stays out of saturation
xrloadsp slave_top slave_p vss rppd w=2u l=1.65u        ; 250 ohm for 0.1 V, enough to switch the output pair
xrloadsn slave_top slave_n vss rppd w=2u l=1.65u

* OUTPUT STAGE
xqoutp qn slave_p output_common vss npn13G2 Nx=2        ; 0.7 mA
xqoutn qp slave_n output_common vss npn13G2 Nx=2
xqotail output_common vbt output_emitter vss npn13G2 Nx=3   ; 0.7 mA, about three bias units
xrotail output_emitter vss vss rppd w=4u l=1.93u        ; 143 ohm for 0.1 V
xroutp vcc qp vss rppd w=2u l=3.04u                     ; 430 ohm for 0.3 V, 26 ps into the 60 fF of load
xroutn vcc qn vss rppd w=2u l=3.04u

* THRESHOLD DAC
* Each bit splits its current between the two emitters, and a set bit moves all of it to
* one side (emitter_n for code6 high). The whole 1 mA of the input stage is DAC current.
xinvsign negative code6 vdd vss slicer_inverter wn=4u wp=8u     ; drives the sign switches of all six bits
xbit0 emitter_p emitter_n code0 code6 negative vbt vdd vss slicer_dac_bit nx=1 w=1u l=94.25u ws=1u wsign=2u
xbit1 emitter_p emitter_n code1 code6 negative vbt vdd vss slicer_dac_bit nx=1 w=1u l=41.62u ws=1.5u wsign=3u
xbit2 emitter_p emitter_n code2 code6 negative vbt vdd vss slicer_dac_bit nx=1 w=1u l=18.43u ws=3u wsign=6u
xbit3 emitter_p emitter_n code3 code6 negative vbt vdd vss slicer_dac_bit nx=1 w=1u l=7.906u ws=6u wsign=12u
xbit4 emitter_p emitter_n code4 code6 negative vbt vdd vss slicer_dac_bit nx=1 w=2u l=6.705u ws=12u wsign=24u
xbit5 emitter_p emitter_n code5 code6 negative vbt vdd vss slicer_dac_bit nx=2 w=4u l=6.718u ws=24u wsign=48u

* WIRING
xwstagep stage_p vss cparasitic c=5f
xwstagen stage_n vss cparasitic c=5f
xwemitterp emitter_p vss cparasitic c=8f
xwemittern emitter_n vss cparasitic c=8f
xwmasterp master_p vss cparasitic c=5f
xwmastern master_n vss cparasitic c=5f
xwmastertrack master_track vss cparasitic c=3f
xwmasterlatch master_latch vss cparasitic c=3f
xwslavep slave_p vss cparasitic c=5f
xwslaven slave_n vss cparasitic c=5f
xwslavetrack slave_track vss cparasitic c=3f
xwslavelatch slave_latch vss cparasitic c=3f
xwqp qp vss cparasitic c=5f
xwqn qn vss cparasitic c=5f
xwclkp clkp vss cparasitic c=10f
xwclkn clkn vss cparasitic c=10f
xwinp inp vss cparasitic c=5f
xwinn inn vss cparasitic c=5f
.ends slicer

* One DAC bit is four equal sources of half the bit current. At code 0 the home sources
* (x on tail_p, z on tail_n) run; a set bit runs both sources of the chosen side instead.
* Bits 0 to 3 are Nx=1 at 8 to 64 uA, bits 4 and 5 run 127 uA per Nx. A source switched
* off lets its emitter float, so its current takes about a nanosecond to die away.
.subckt slicer_dac_bit tail_p tail_n magnitude positive negative vbt vdd vss nx=1 w=1u l=7.906u ws=6u wsign=12u
xinv magnitude_bar magnitude vdd vss slicer_inverter wn={ws/4} wp={ws/2}   ; sized to the switch gates it drives

* SOURCES
xqx tail_p vbt emitter_x vss npn13G2 Nx={nx}            ; size set per bit in the instance line
xrx emitter_x bottom_x vss rppd w={w} l={l}             ; rppd like xrdegen, so the step follows their ratio
xqy tail_p vbt emitter_y vss npn13G2 Nx={nx}
xry emitter_y bottom_y vss rppd w={w} l={l}
xqz tail_n vbt emitter_z vss npn13G2 Nx={nx}
xrz emitter_z bottom_z vss rppd w={w} l={l}
xqw tail_n vbt emitter_w vss npn13G2 Nx={nx}
xrw emitter_w bottom_w vss rppd w={w} l={l}

* SWITCHES
* The moved path has the sign switch in series, so every source on it loses the same few
* percent. That is a gain error of the whole DAC, not a step error at any one code.
xmxh bottom_x magnitude_bar vss vss sg13_lv_nmos w={ws} l=0.13u ng=2   ; about 5 % of the emitter resistor
xmxm bottom_x magnitude moved_n vss sg13_lv_nmos w={ws} l=0.13u ng=2
xmym bottom_y magnitude moved_n vss sg13_lv_nmos w={ws} l=0.13u ng=2
xmzh bottom_z magnitude_bar vss vss sg13_lv_nmos w={ws} l=0.13u ng=2
xmzm bottom_z magnitude moved_p vss sg13_lv_nmos w={ws} l=0.13u ng=2
xmwm bottom_w magnitude moved_p vss sg13_lv_nmos w={ws} l=0.13u ng=2
xmsn moved_n negative vss vss sg13_lv_nmos w={wsign} l=0.13u ng=4      ; twice as wide, it carries two sources
xmsp moved_p positive vss vss sg13_lv_nmos w={wsign} l=0.13u ng=4
.ends slicer_dac_bit

.subckt slicer_inverter y a vdd vss wn=1u wp=2u
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u
.ends slicer_inverter
