.subckt bias vcc vss vbt
* REFERENCE
* 250 uA unit through Nx=1 and 400 ohm, so every tail built as Nx=n with 400/n ohm mirrors n units
xrref vcc nref vss rppd w=1u l=11.8u
xqref nref vbt nre vss npn13G2 Nx=1
xrre nre vss vss rppd w=2u l=2.9u

* BETA HELPER
* The follower supplies the base current of every tail in the chip, about 0.3 mA at typical.
xqef vcc nref vbt vss npn13G2 Nx=2
xref vbt vss vss rppd w=1u l=8u
xcbt vbt vss cap_cmim w=20u l=20u

* WIRING
xcw1 nref vss cparasitic c=5f
xcw2 vbt vss cparasitic c=40f
.ends bias
