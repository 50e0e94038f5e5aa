pam4rx front end offset in trim and in operation

* The front end with its coils and bias cell at rest, as in the AC deck, with the kit's mismatch
* drawn once a run. The offset is the slicer input difference at the operating point, first in
* operation and then in trim. The slicers are left off, since their input currents move it by
* about 0.1 mV.

* SUPPLIES
vcc vcc 0 {vdd}
vdd vdd 0 {vcmos}

* CONTROLS
* Default CTLE code 2.
vctle2 ctle2 0 0
vctle1 ctle1 0 {vcmos}
vctle0 ctle0 0 0
vtrim trim 0 dc 0

* TRANSMITTER AT REST
* 50 ohm a side behind off-chip coupling capacitors, so the pads sit at the termination's common
* mode.
rtxp 0 couple_p 50
rtxn 0 couple_n 50
ctxp couple_p padp 10n
ctxn couple_n padn 10n

* FRONT END WITH T-COILS
xbias vcc 0 vbt bias
xfrontend xp xn bp bn outp outn ctle2 ctle1 ctle0 trim vbt vcc vdd 0 frontend
xcpadp padp 0 cparasitic c=25f $ estimated pad and its via stack
xcpadn padn 0 cparasitic c=25f
xcoilp padp xp bp 0 tcoil
xcoiln padn xn bn 0 tcoil
xwdp outp 0 cparasitic c=30f $ route from the front end across the slicer bank
xwdn outn 0 cparasitic c=30f

.control
option noinit

* OPERATION
op
let operate = (v(outp)-v(outn))*1e3
set operate_level = "$&operate"
let trim_high = v(vdd)
set trim_level = "$&trim_high"

* TRIM
alter vtrim dc = $trim_level
op
let trimmed = (v(outp)-v(outn))*1e3
let operate = $operate_level
let difference = trimmed - operate
let magnitude = abs(difference)
echo "operate_offset_mv = $&operate"
echo "trim_offset_mv = $&trimmed"
echo "difference_mv = $&difference"
echo "difference_abs_mv = $&magnitude"
.endc
.end
