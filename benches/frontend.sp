pam4rx front end bench

* SUPPLIES
vcc vcc 0 {vdd}
vdd vdd 0 {vcmos}

* CONTROLS
* Default CTLE code 2.
vctle2 ctle2 0 0
vctle1 ctle1 0 {vcmos}
vctle0 ctle0 0 0

* SLICER CLOCK
* Held static, with clkn high so that the masters track.
vclockp clock_source_p 0 1.15
vclockn clock_source_n 0 1.45
rclockp clock_source_p clkp 50
rclockn clock_source_n clkn 50

* TRANSMITTER
* 50 ohm a side behind off-chip coupling capacitors.
vtxp txp 0 dc 0 ac 0.5
vtxn txn 0 dc 0 ac 0.5 180
rtxp txp couple_p 50
rtxn txn couple_n 50
ctxp couple_p padp 10n
ctxn couple_n padn 10n

* FRONT END WITH T-COILS
xbias vcc 0 vbt bias
xfrontend xp xn bp bn outp outn ctle2 ctle1 ctle0 0 vbt vcc vdd 0 frontend
* The kit's bondpad model is empty, so each pad is an estimated 25 fF of our own.
xcpadp padp 0 cparasitic c=25f $ estimated pad and its via stack
xcpadn padn 0 cparasitic c=25f
xcoilp padp tapp bp 0 tcoil
xcoiln padn tapn bn 0 tcoil
vtapp tapp xp dc 0
vtapn tapn xn dc 0
xwdp outp 0 cparasitic c=30f $ route from the front end across the slicer bank
xwdn outn 0 cparasitic c=30f
xslicer1 outp outn clkp clkn 0 0 0 0 0 0 0 q1p q1n vbt vcc vdd 0 slicer
xslicer2 outp outn clkp clkn 0 0 0 0 0 0 0 q2p q2n vbt vcc vdd 0 slicer
xslicer3 outp outn clkp clkn 0 0 0 0 0 0 0 q3p q3n vbt vcc vdd 0 slicer
xslicer4 outp outn clkp clkn 0 0 0 0 0 0 0 q4p q4n vbt vcc vdd 0 slicer
xslicer5 outp outn clkp clkn 0 0 0 0 0 0 0 q5p q5n vbt vcc vdd 0 slicer
xslicer6 outp outn clkp clkn 0 0 0 0 0 0 0 q6p q6n vbt vcc vdd 0 slicer

* FRONT END WITHOUT T-COILS
* No slicers on this copy. The neutralised CTLE input hardly sees its load (0.01 dB of return loss).
vplainp plain_source_p 0 dc 0 ac 0.5
vplainn plain_source_n 0 dc 0 ac 0.5 180
rplainp plain_source_p plain_couple_p 50
rplainn plain_source_n plain_couple_n 50
cplainp plain_couple_p plainp 10n
cplainn plain_couple_n plainn 10n
xplainbias vcc 0 plain_vbt bias
xcpadplainp plainp 0 cparasitic c=25f $ as xcpadp
xcpadplainn plainn 0 cparasitic c=25f
xplain plainp plainn plainp plainn plain_outp plain_outn ctle2 ctle1 ctle0 0 plain_vbt vcc vdd 0 frontend

.control
option noinit

* RETURN LOSS, PEAKING AND C_L
* The current from each coil's centre tap over the voltage at x is the admittance of the front end
* alone, which is C_L at 1 GHz (point 9).
ac lin 80 0.1e9 8e9
let z_main = 2*(v(padp)-v(padn))/(i(vtxn)-i(vtxp))
let z_plain = 2*(v(plainp)-v(plainn))/(i(vplainn)-i(vplainp))
let rl = vecmax(db((z_main-100)/(z_main+100)))
let rl_plain = vecmax(db((z_plain-100)/(z_plain+100)))
let gain = db((v(outp)-v(outn))/(v(padp)-v(padn)))
let gain_8g = gain[79]
set gain_high = "$&gain_8g"
let y_centre = (i(vtapp)-i(vtapn))/(v(xp)-v(xn))
let cl = imag(y_centre[9])/(2*pi*real(frequency[9]))*1e15
echo "rl_db = $&rl"
echo "rl_plain_db = $&rl_plain"
echo "cl_ff = $&cl"

* DC GAIN
ac lin 1 1e6 1e6
let dc_gain = db((v(outp)-v(outn))/(v(padp)-v(padn)))
let peaking = $gain_high - dc_gain
echo "peaking_db = $&peaking"
echo "dc_gain_db = $&dc_gain"
.endc
.end
