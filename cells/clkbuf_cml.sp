.subckt clkbuf_cml inp inn outp outn vbt vcc vss slicer=0
* slicer=1 drives the six slicers at 8 GHz, slicer=0 one 4 GHz or 2 GHz phase

* SWITCHING PAIR
xq1 cn inp tail vss npn13G2 Nx=1                                       $ smallest input load on the driver
xq2 cp inn tail vss npn13G2 Nx=1
xq3 tail vbt stage vss npn13G2 Nx={slicer == 1 ? 4 : 2}              $ 1 mA or 0.5 mA
xr3 stage vss vss rppd w={slicer == 1 ? 4u : 2u} l=1.3u                $ 0.1 V at the tail current

* LOADS
* The shared resistor drops the collectors by 50 mV (slicer) or 30 mV, which sets the output common mode.
* The slicer variant sits about 50 mV below one Vbe under the data, which keeps the clocked tails
* of the slicers and the first divider out of saturation at the cold corner.
xr1 top cp vss rppd w=2u l={slicer == 1 ? 2.81u : 5.12u}                $ 400 or 700 ohm for 400 or 350 mV swing
xr2 top cn vss rppd w=2u l={slicer == 1 ? 2.81u : 5.12u}
xr4 vcc top vss rppd w=8u l={slicer == 1 ? 1.26u : 1.58u}               $ 50 or 60 ohm

* FOLLOWERS
xq5 vcc cp outp vss npn13G2 Nx={slicer == 1 ? 2 : 1}                   $ Nx=2 keeps the 2.5 mA follower clear of high injection on the rising edge
xq6 vcc cn outn vss npn13G2 Nx={slicer == 1 ? 2 : 1}
xq7 outp vbt followp vss npn13G2 Nx={slicer == 1 ? 10 : 3}             $ 2.5 mA or 0.75 mA, sets the falling edge
xq8 outn vbt follown vss npn13G2 Nx={slicer == 1 ? 10 : 3}
xr7 followp vss vss rppd w={slicer == 1 ? 10u : 3u} l=1.3u
xr8 follown vss vss rppd w={slicer == 1 ? 10u : 3u} l=1.3u

* WIRING
xw1 cp vss cparasitic c=5f
xw2 cn vss cparasitic c=5f
xw3 tail vss cparasitic c=3f
xw4 outp vss cparasitic c=5f
xw5 outn vss cparasitic c=5f
.ends clkbuf_cml
