pam4rx front end transient bench

* SUPPLIES
vcc vcc 0 {vdd}
vdd vdd 0 {vcmos}
vsense vcc vcc_frontend dc 0

* CONTROLS
* Default CTLE code 2.
vctle2 ctle2 0 0
vctle1 ctle1 0 {vcmos}
vctle0 ctle0 0 0
vtrim trim 0 dc 0

* SLICER CLOCK
* Held static, with clkn high so that the masters track.
vclockp clock_source_p 0 1.15
vclockn clock_source_n 0 1.45
rclockp clock_source_p clkp 50
rclockn clock_source_n clkn 50

* TRANSMITTER
* 50 ohm a side behind off-chip coupling capacitors, 0.4 V open circuit a side for the outer level.
* The PWL holds the outer level to 1.4 ns, then sends 32 Gray PRBS-7 symbols.
vtxp txp 0 dc 0 pwl(
+ 0p 0.0000 100p 0.0000 120p 0.4000 1400p 0.4000 1420p -0.4000 1587.5p -0.4000
+ 1607.5p 0.4000 1650p 0.4000 1670p -0.4000 1775p -0.4000 1795p 0.1333 1837.5p 0.1333
+ 1857.5p -0.4000 1962.5p -0.4000 1982.5p 0.4000 2087.5p 0.4000 2107.5p -0.4000 2150p -0.4000
+ 2170p 0.1333 2275p 0.1333 2295p -0.4000 2337.5p -0.4000 2357.5p 0.4000 2400p 0.4000
+ 2420p -0.4000 2462.5p -0.4000 2482.5p 0.4000 2525p 0.4000 2545p 0.1333 2587.5p 0.1333
+ 2607.5p -0.4000 2650p -0.4000 2670p 0.1333 2712.5p 0.1333 2732.5p 0.4000 2900p 0.4000
+ 2920p -0.1333 2962.5p -0.1333 2982.5p 0.1333 3087.5p 0.1333 3107.5p -0.1333 3150p -0.1333
+ 3170p -0.4000 3275p -0.4000 3295p 0.1333 3337.5p 0.1333 3357.5p 0.4000 3400p 0.4000 )
vtxn txn 0 dc 0 pwl(
+ 0p -0.0000 100p -0.0000 120p -0.4000 1400p -0.4000 1420p 0.4000 1587.5p 0.4000
+ 1607.5p -0.4000 1650p -0.4000 1670p 0.4000 1775p 0.4000 1795p -0.1333 1837.5p -0.1333
+ 1857.5p 0.4000 1962.5p 0.4000 1982.5p -0.4000 2087.5p -0.4000 2107.5p 0.4000 2150p 0.4000
+ 2170p -0.1333 2275p -0.1333 2295p 0.4000 2337.5p 0.4000 2357.5p -0.4000 2400p -0.4000
+ 2420p 0.4000 2462.5p 0.4000 2482.5p -0.4000 2525p -0.4000 2545p -0.1333 2587.5p -0.1333
+ 2607.5p 0.4000 2650p 0.4000 2670p -0.1333 2712.5p -0.1333 2732.5p -0.4000 2900p -0.4000
+ 2920p 0.1333 2962.5p 0.1333 2982.5p -0.1333 3087.5p -0.1333 3107.5p 0.1333 3150p 0.1333
+ 3170p 0.4000 3275p 0.4000 3295p -0.1333 3337.5p -0.1333 3357.5p -0.4000 3400p -0.4000 )
rtxp txp couple_p 50
rtxn txn couple_n 50
ctxp couple_p padp 10n
ctxn couple_n padn 10n

* FRONT END WITH T-COILS
xbias vcc 0 vbt bias
xfrontend xp xn bp bn outp outn ctle2 ctle1 ctle0 trim vbt vcc_frontend vdd 0 frontend
* The kit's bondpad model is empty, so each pad is an estimated 25 fF of our own.
xcpadp padp 0 cparasitic c=25f $ estimated pad and its via stack
xcpadn padn 0 cparasitic c=25f
xcoilp padp tapp bp 0 tcoil
xcoiln padn tapn bn 0 tcoil
* Only the AC deck reads these 0 V sources, but they stay. Without them the operating point's gmin
* stepping prints about a thousand vmax warnings from the kit's resistors, with the same figures.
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

.control
option noinit

* LARGEST SIGNAL
* A 1 ps step rather than 5 ps. With 5 ps the trapezoidal steps at the slow corner fell to 0.18 ps
* from the first point, though no node moved, and that deck took 29 minutes instead of 5.
tran 1p 3.4n
let cell_current = i(vsense)[0]*1e3
let out_cm = (v(outp)[0]+v(outn)[0])/2
let h0 = (v(outp)-v(outn))*1e3
meas tran h0_mv find h0 at=1.39n
let vbc = vecmax(v(xp)-v(outn))
foreach junction vecmax(v(xn)-v(outp)) vecmax(v(xp)-v(outp)) vecmax(v(xn)-v(outn))
  let next = $junction
  if next > vbc
    let vbc = next
  end
end
let vbc_mv = vbc*1e3
echo "ctle_vbc_fwd_mv = $&vbc_mv"
let trim_high = v(vdd)[0]
set trim_level = "$&trim_high"
echo "cell_current_ma = $&cell_current"
echo "out_cm_v = $&out_cm"

* TRIM RESIDUAL
alter vtrim dc = $trim_level
tran 1p 3.4n
let residual = vecmax(abs(v(outp)-v(outn)))*1e3
let trim_cm = (v(outp)[0]+v(outn)[0])/2
* Printed once for operation and once for trim
let vbc = vecmax(v(xfrontend.dummy_base)-v(outn))
foreach junction vecmax(v(xfrontend.dummy_base)-v(outn)) vecmax(v(xfrontend.dummy_base)-v(outp)) vecmax(v(xp)-v(outn)) vecmax(v(xn)-v(outp)) vecmax(v(xp)-v(outp)) vecmax(v(xn)-v(outn))
  let next = $junction
  if next > vbc
    let vbc = next
  end
end
let vbc_mv = vbc*1e3
echo "trim_residual_mv = $&residual"
echo "trim_out_cm_v = $&trim_cm"
echo "ctle_vbc_fwd_mv = $&vbc_mv"
.endc
.end
