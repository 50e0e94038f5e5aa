.subckt bias vcc vss vbt
* PTAT CORE
xrs1 vcc source1 vss rppd w=1u l=21u
xmp1 ptat_mirror ptat_mirror source1 vcc sg13_hv_pmos w=10u l=1u ng=2
xrs2 vcc source2 vss rppd w=1u l=21u
xmp2 ptat_collector ptat_mirror source2 vcc sg13_hv_pmos w=10u l=1u ng=2
xq1 ptat_collector ptat_base vss vss npn13G2 Nx=1
xq2 ptat_mirror ptat_base ptat_emitter vss npn13G2 Nx=8
xr1 ptat_emitter vss vss rppd w=1u l=11.6u
xmn3 sum_mirror ptat_collector ptat_base vss sg13_hv_nmos w=20u l=1u ng=4
xr2 ptat_base vss vss rppd w=1u l=66.1u
xq4 sum_mirror ptat_base vss vss npn13G2 Nx=1
xrs3 vcc source3 vss rppd w=1u l=6u
xmp3 sum_mirror sum_mirror source3 vcc sg13_hv_pmos w=30u l=1u ng=6

* START-UP
xmps startup vss vcc vcc sg13_hv_pmos w=0.45u l=4u
xqs startup ptat_base vss vss npn13G2 Nx=1
xmns ptat_mirror startup vss vss sg13_hv_nmos w=1u l=0.45u

* UNIT
xrs4 vcc source4 vss rppd w=4u l=6u
xmp4 unit_collector sum_mirror source4 vcc sg13_hv_pmos w=120u l=1u ng=24
xqu unit_collector vbt unit_emitter vss npn13G2 Nx=1
xru unit_emitter vss vss rppd w=2u l=2.9u
xcu unit_collector unit_zero cap_cmim w=18u l=18u
xrz unit_zero vss vss rppd w=1u l=23u

* BETA HELPER
xqf vcc unit_collector vbt vss npn13G2 Nx=2
xrf vbt vss vss rppd w=1u l=11.5u
xcbt vbt vbt_damp cap_cmim w=40u l=40u
xrd vbt_damp vss vss rppd w=10u l=0.6u

* WIRING
xcw1 ptat_collector vss cparasitic c=5f
xcw2 ptat_mirror vss cparasitic c=5f
xcw3 unit_collector vss cparasitic c=10f
xcw4 vbt vss cparasitic c=40f
.ends bias
