pam4rx step to one level

* The transmitter steps to one level through the channel, both pads and the front end, with the
* six slicers as load and their clock held. model/bench.py writes the step and the settings.
.include corner.spice
.include cells.spice
.include channel.sp
.include package.sp
.include stimulus.sp
.include settings.sp

.func bit(code, weight) {floor(abs(code) / weight) - 2 * floor(abs(code) / (2 * weight))}

* RAILS
xpackage vcc_die vdd_die vss_die package
xdecap vcc_die vdd_die vss_die decap
xbias vcc_die vss_die vbt bias

* TRANSMITTER
rtxp tx_sourcep tx_drivep 50
rtxn tx_sourcen tx_driven 50
ctxp tx_drivep txp 10n
ctxn tx_driven txn 10n
xchannel txp txn padp padn channel

* FRONT END
vctle2 ctle2 vss_die {vcmos * bit(ctle_code, 4)}
vctle1 ctle1 vss_die {vcmos * bit(ctle_code, 2)}
vctle0 ctle0 vss_die {vcmos * bit(ctle_code, 1)}
* The kit's bondpad model is empty, so each pad is an estimated 25 fF of our own.
xcpadp padp vss_die cparasitic c=25f $ estimated pad and its via stack
xcpadn padn vss_die cparasitic c=25f
xtcoilp padp xp bp vss_die tcoil
xtcoiln padn xn bn vss_die tcoil
xfe xp xn bp bn dp dn ctle2 ctle1 ctle0 vss_die vbt vcc_die vdd_die vss_die frontend
xwdp dp vss_die cparasitic c=30f $ route from the front end across the slicer bank
xwdn dn vss_die cparasitic c=30f

* SLICERS AS LOAD
* Held with clkn high, so every master tracks, at the level of the slicer clock buffer.
vsclkp sclkp_source 0 {vdd - 1.2 - 0.15}
vsclkn sclkn_source 0 {vdd - 1.2 + 0.15}
rsclkp sclkp_source sclkp 50
rsclkn sclkn_source sclkn 50
xwsclkp sclkp vss_die cparasitic c=100f
xwsclkn sclkn vss_die cparasitic c=100f
xs1 dp dn sclkp sclkn vss_die vss_die vss_die vss_die vss_die vss_die vss_die t1p t1n vbt vcc_die vdd_die vss_die slicer
xs2 dp dn sclkp sclkn vss_die vss_die vss_die vss_die vss_die vss_die vss_die t2p t2n vbt vcc_die vdd_die vss_die slicer
xs3 dp dn sclkp sclkn vss_die vss_die vss_die vss_die vss_die vss_die vss_die t3p t3n vbt vcc_die vdd_die vss_die slicer
xs4 dp dn sclkn sclkp vss_die vss_die vss_die vss_die vss_die vss_die vss_die t4p t4n vbt vcc_die vdd_die vss_die slicer
xs5 dp dn sclkn sclkp vss_die vss_die vss_die vss_die vss_die vss_die vss_die t5p t5n vbt vcc_die vdd_die vss_die slicer
xs6 dp dn sclkn sclkp vss_die vss_die vss_die vss_die vss_die vss_die vss_die t6p t6n vbt vcc_die vdd_die vss_die slicer

* KLU runs this deck about a quarter faster than Sparse, with the same waveforms within 2 uV at
* typical and cold.
.options klu
.csparam stop={stop}
.control
save v(dp) v(dn) v(padp)
tran 1p $&stop 0 2p
write step.raw v(dp) v(dn) v(padp)
.endc
.end
