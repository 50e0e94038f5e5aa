# div2_cml: operating point fails with switches in the tail emitters

With sg13_lv_nmos switches between the tail npn emitters and their emitter resistors, the operating point of the 8 GHz clock bench (buffer, six slicer loads, divider, two latch loads) failed in ngspice with "Transient op failed, timestep too small" and a NaN in the HBT self-heating node. The switched-off tail left a chain of nodes (emitter, clock-pair emitters, track and hold emitters) held only by junction leakage. Adding `.options rshunt=1e9` made it converge, which pointed at those nodes.

The switches were moved to the tail bases. A base is then either at vbt or grounded, the emitter always has its resistor to vss, and in normal operation no node of the cell is left floating. The same bench now converges without the shunt. The change also removed the switch resistance from the emitter leg, so the tail again mirrors the bias unit exactly.
