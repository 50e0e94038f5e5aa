# div_cmos: the output load sat inside the ring

To save a stage, each Johnson ring was first closed through the inverter that also drove clk250 (or clk125). In the system run at the slow corner the deserialiser's word clock input and the wire made that inverter slow, and the clock from the converter has slower edges than an ideal source. The path from the last flip-flop through the output inverter to the first flip-flop then missed its setup time once a cycle, so clk250 had a period of nine clock cycles (4.5 ns) and clk125 of seventeen. The stand-alone divider bench with ideal clock edges did not show it.

Each ring is now closed by its own small inverter, and a separate inverter drives the output, so the external load is outside the ring.
