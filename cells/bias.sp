.subckt bias vcc vss vbt
* REFERENCE STACK
* The stack is fed from vcc through a resistor, not from the mirror, so the cell has no state
* at zero current and needs no start-up circuit. Its supply dependence moves V_RE by about 0.6 %.
xrstack vcc stack vss rppd w=1u l=100u                            ; about 40 uA settles the stack within the supply ramp
xqstack_top stack stack middle vss npn13G2 Nx=2                   ; Nx=2 lowers the stack for xqctat's collector
xqstack_bottom middle middle vss vss npn13G2 Nx=2

* CTAT BRANCH
xqctat sum stack ctat vss npn13G2 Nx=1                            ; leaves one Vbe across xrctat
xrctat ctat vss vss rppd w=1u l=18.2u                             ; CTAT share, tuned with xrptat for a flat V_RE

* PTAT BRANCH
xrptat_feed vcc ptat_source vss rppd w=2u l=6u                    ; twice xrout, as the device is half of xmout
xmptat_feed ptat_diode sum ptat_source vcc sg13_hv_pmos w=26u l=0.5u ng=4
xqptat_diode ptat_diode ptat_diode vss vss npn13G2 Nx=1
xqptat sum ptat_diode ptat_emitter vss npn13G2 Nx=8               ; area ratio 8, about 60 mV across xrptat
xrptat ptat_emitter vss vss rppd w=2u l=4.55u                     ; PTAT share, tuned with xrctat

* MIRROR
* Keep the 0.1 V source degeneration. Without it the mirror can push milliamps into the unit
* while gmin stepping, and the operating point of the slicer benches failed at the slow corner.
xrmirror vcc mirror_source vss rppd w=4u l=6u                     ; 0.1 V at 0.25 mA
xmmirror sum sum mirror_source vcc sg13_hv_pmos w=52u l=0.5u ng=8 ; short channel for a start-up of a few ns
xrout vcc out_source vss rppd w=4u l=6u
xmout unit_collector sum out_source vcc sg13_hv_pmos w=52u l=0.5u ng=8

* UNIT
xqunit unit_collector vbt unit_emitter vss npn13G2 Nx=1           ; the 0.25 mA unit that every tail copies
xrunit unit_emitter vss vss rppd w=2u l=2.9u                      ; 400 ohm

* BETA HELPER
xqhelper vcc unit_collector vbt vss npn13G2 Nx=4                  ; carries the base current of the lane's tails, about 0.3 mA
xrbleed vbt vss vss rppd w=1u l=35u                               ; 0.1 mA keeps the helper on with no tails attached
xcvbt vbt vbt_damping cap_cmim w=56u l=56u                        ; 4.7 pF holds vbt above the loop bandwidth
xrdamping vbt_damping vss vss rppd w=10u l=0.6u                   ; about 20 ohm damps the helper's output against xcvbt

* WIRING
xcw1 stack vss cparasitic c=5f
xcw2 sum vss cparasitic c=10f
xcw3 unit_collector vss cparasitic c=10f
xcw4 vbt vss cparasitic c=40f
.ends bias
