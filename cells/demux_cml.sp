.subckt demux_cml dp dn clkp clkn q0p q0n q1p q1n vbt vcc vss units=2
* The bit present at the rising clock edge (clkp crossing above clkn) goes to q0, and the bit
* present at the next falling edge goes to q1. Both outputs change together just after that
* falling edge, so q0 is the earlier bit of the pair. Latency is half a clock period plus the
* clock-to-output delay for q0, and the clock-to-output delay alone for q1.
* Use units=2 at 4 GHz (2.5 mA) and units=1 at 2 GHz (1.25 mA).

* RISING EDGE PATH
xmaster0 dp dn clkn clkp master0p master0n vbt vcc vss demux_cml_latch units={units}
xslave0 master0p master0n clkp clkn slave0p slave0n vbt vcc vss demux_cml_latch units={units}
xretime0 slave0p slave0n clkn clkp q0p q0n vbt vcc vss demux_cml_latch units={units}

* FALLING EDGE PATH
xmaster1 dp dn clkp clkn master1p master1n vbt vcc vss demux_cml_latch units={units}
xretime1 master1p master1n clkn clkp q1p q1n vbt vcc vss demux_cml_latch units={units}
.ends demux_cml

.subckt demux_cml_latch dp dn clkp clkn qp qn vbt vcc vss units=2
* Transparent while clkp is above clkn.

* LOADS
xrlp vcc qp vss rppd w={units*1e-6} l=2.35u $ 680 ohm / units, 170 mV, so no pair is forward biased by more than 0.2 V
xrln vcc qn vss rppd w={units*1e-6} l=2.35u $ 680 ohm / units, 170 mV, so no pair is forward biased by more than 0.2 V

* TRACK AND HOLD PAIRS
xqdp qn dp track vss npn13G2 Nx=1 $ smallest device, below peak-fT density at 0.5 mA
xqdn qp dn track vss npn13G2 Nx=1 $ smallest device, below peak-fT density at 0.5 mA
xqhp qn qp hold vss npn13G2 Nx=1 $ same as the track pair for equal load on both phases
xqhn qp qn hold vss npn13G2 Nx=1 $ same as the track pair for equal load on both phases

* CLOCK PAIR
xqcp track clkp tail vss npn13G2 Nx=1 $ carries the whole tail, as the track pair
xqcn hold clkn tail vss npn13G2 Nx=1 $ carries the whole tail, as the track pair

* TAIL
xqt tail vbt tail_emitter vss npn13G2 Nx={units} $ one 0.25 mA bias unit per size step
xrt tail_emitter vss vss rppd w={units*2e-6} l=2.9u $ 400 ohm / units, 0.1 V at the tail current

* WIRING
xcqp qp vss cparasitic c=4f $ collectors, loads and the route to the next latch
xcqn qn vss cparasitic c=4f
xctr track vss cparasitic c=1f
xcho hold vss cparasitic c=1f
xcta tail vss cparasitic c=2f
.ends demux_cml_latch
