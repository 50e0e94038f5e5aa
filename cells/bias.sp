.subckt bias vcc vss vbt
* PRE-REGULATOR
xrpre vcc pre_stack vss rhigh w=0.5u l=27u
xqpa pre_stack pre_stack pre_middle vss npn13G2 Nx=2
xqpb pre_middle pre_middle vss vss npn13G2 Nx=2
xqpc pre_mirror pre_stack pre_node vss npn13G2 Nx=1
xrpn pre_node vss vss rppd w=0.5u l=71u
xrs0 vcc source0 vss rppd w=1u l=10.5u
xmp0 pre_mirror pre_mirror source0 vcc sg13_hv_pmos w=20u l=1u ng=4

* CTAT BRANCH
xrs6 vcc source6 vss rppd w=1u l=10.5u
xmp6 stack pre_mirror source6 vcc sg13_hv_pmos w=20u l=1u ng=4
xqa stack stack middle vss npn13G2 Nx=2
xqb middle middle vss vss npn13G2 Nx=2
xqc ctat_mirror stack ctat_node vss npn13G2 Nx=1
xr2 ctat_node vss vss rppd w=1u l=121u
xrs3 vcc source3 vss rppd w=1u l=16u
xmp3 ctat_mirror ctat_mirror source3 vcc sg13_hv_pmos w=40u l=1u ng=8

* PTAT BRANCH
xrs1 vcc source1 vss rppd w=1u l=16u
xmp1 ptat_base ctat_mirror source1 vcc sg13_hv_pmos w=40u l=1u ng=8
xq1 ptat_base ptat_base vss vss npn13G2 Nx=1
xq2 ptat_mirror ptat_base ptat_emitter vss npn13G2 Nx=8
xr1 ptat_emitter vss vss rppd w=1u l=3.73u
xrs2 vcc source2 vss rppd w=1u l=9.6u
xmp2 ptat_mirror ptat_mirror source2 vcc sg13_hv_pmos w=40u l=1u ng=8

* UNIT
xrs4 vcc source4 vss rppd w=4u l=16u
xmp4 unit_collector ctat_mirror source4 vcc sg13_hv_pmos w=160u l=1u ng=32
xrs5 vcc source5 vss rppd w=4u l=9.6u
xmp5 unit_collector ptat_mirror source5 vcc sg13_hv_pmos w=160u l=1u ng=32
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
xcw1 stack vss cparasitic c=5f
xcw2 ctat_mirror vss cparasitic c=5f
xcw3 unit_collector vss cparasitic c=10f
xcw4 vbt vss cparasitic c=40f
.ends bias
