# clkbuf_cml: 2 GHz clock short of swing at the slow corner

The standard clkbuf_cml was first sized as a 1 mA switching stage with two 0.5 mA followers. In the clock-path bench at the slow corner its 2 GHz output, which carried npn13G2 stand-ins for eight demux_cml clock inputs and the cml2cmos input plus 150 fF of wire on each line, reached only 270 mV differential peak. The 4 GHz outputs, with a lighter load, kept 330 mV.

A follower discharges its line only with its tail current, so the falling edge of the 2 GHz line did not finish within half a period. We moved current from the stage to the followers (0.5 mA stage with 700 ohm loads, 0.75 mA followers), which keeps 2.0 mA in all. The 2 GHz output then reached 329 mV at the slow corner and 338 mV at typical.

The slicer variant showed the same limit once the real slicer cells replaced the npn13G2 stand-ins. Their clock pairs are Nx=2 and carry 10 fF of their own wiring, and with a 2 mA stage and 2 mA followers the slicer clock fell from 382 mV to 330 mV differential peak at typical. A 1 mA stage with 400 ohm loads and 2.5 mA followers, still 6 mA in all, brought it back to 380 mV.
