.subckt xor_cml ap an bp bn yp yn vbt vcc vss

* LOADS
xrlp vcc yp vss rppd w=3u l=2.6u $ 250 ohm gives 185 mV at the 0.75 mA tail, which holds the quad within 0.2 V of forward bias
xrln vcc yn vss rppd w=3u l=2.6u $ 250 ohm gives 185 mV at the 0.75 mA tail, which holds the quad within 0.2 V of forward bias

* UPPER QUAD ON B
* For the matched MSB buffer, tie bp to vbt and bn to vcc. b is then a constant 0, so y = a
* through the same path as in the XOR. The bp side sits about 0.7 V below the quad emitters
* and draws no current from vbt.
xq1 yp bp upper_p vss npn13G2 Nx=1 $ smallest device, still below peak-fT density at 0.75 mA
xq2 yn bn upper_p vss npn13G2 Nx=1 $ smallest device, still below peak-fT density at 0.75 mA
xq3 yn bp upper_n vss npn13G2 Nx=1 $ smallest device, still below peak-fT density at 0.75 mA
xq4 yp bn upper_n vss npn13G2 Nx=1 $ smallest device, still below peak-fT density at 0.75 mA

* LOWER PAIR ON A
xq5 upper_p shift_p tail vss npn13G2 Nx=1 $ carries the whole tail, as the quad
xq6 upper_n shift_n tail vss npn13G2 Nx=1 $ carries the whole tail, as the quad

* TAIL
xqt tail vbt tail_emitter vss npn13G2 Nx=3 $ three bias units for 0.75 mA
xrt tail_emitter vss vss rppd w=6u l=2.9u $ 137 ohm, 0.1 V at 0.75 mA

* A FOLLOWERS
xqfp vcc ap shift_p vss npn13G2 Nx=1 $ drives one base only
xqfn vcc an shift_n vss npn13G2 Nx=1 $ drives one base only
xqsp shift_p vbt follower_p vss npn13G2 Nx=1 $ one unit device run at 0.2 mA
xqsn shift_n vbt follower_n vss npn13G2 Nx=1 $ one unit device run at 0.2 mA
xrsp follower_p vss vss rppd w=1.6u l=2.9u $ 510 ohm for 0.2 mA, which holds the cell to 1.15 mA
xrsn follower_n vss vss rppd w=1.6u l=2.9u $ 510 ohm for 0.2 mA, which holds the cell to 1.15 mA

* WIRING
xcyp yp vss cparasitic c=6f $ collectors, loads and the route to the pin
xcyn yn vss cparasitic c=6f
xcsp shift_p vss cparasitic c=3f
xcsn shift_n vss cparasitic c=3f
xcup upper_p vss cparasitic c=2f
xcun upper_n vss cparasitic c=2f
xct tail vss cparasitic c=2f
.ends xor_cml
