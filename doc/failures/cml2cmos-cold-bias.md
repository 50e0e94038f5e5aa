# cml2cmos: weak receiver at the cold corner when the bias cell changed

The level shift was first a resistor carrying the current of a sink npn on vbt. The converter was sized with the earlier bias cell, whose current fell by about 25% at the cold corner and so also shrank the shift there. With the later bias cell the sink current held over the corners, and the shifted common mode at the cold corner fell from 0.88 V to 0.74 V. The NMOS pairs of the receiver were then barely on. In the system run at the cold corner the clock converter gave 45.5% duty cycle, the divider delay wandered and 5 of 8 words were wrong. With 230 mV input, the swing that the CML stages give at the cold corner, the converter did not switch at all. Widening the input NMOS from 0.7 to 1 um and the mirror PMOS from 2 to 3 um cured that, until a further revision of the bias cell raised vbt at the cold corner by another 16 mV and the clock converter again stopped switching at 230 mV.

The cause is the sensitivity of the shift to vbt. With 0.1 V across the sink's emitter resistor and 4.8 kohm of shift resistor, every mV on vbt moves the common mode by about 5.6 mV.

We replaced the sink npn by a second rppd to vss, so each side is a resistor divider from the follower emitter and the shift no longer depends on vbt. The common mode now follows 0.58 of vcc less Vbe and moves only 0.15 V over the corners (0.80 V cold to 0.95 V fast). The wider receiver devices stayed. Every corner now meets the duty cycle limit, the cold one also at 230 mV.
