# cml2cmos: receivers that depend on the shifted common mode

The first converter fed the level-shifted inputs (sp, sn) to a self-biased complementary amplifier. It drew only 76 uA and took about 250 ps to move its output, so the 2 GHz clock came out at 25% duty cycle at typical and did not switch at the slow and cold corners. A second try used one CMOS inverter on each input with a cross-coupled pair between the outputs. It failed at typical and slow, because the shifted common mode moved between 0.43 V and 0.61 V over the corners while the inverter threshold stayed near 0.6 V.

The cause is that the shifted common mode follows vcc, Vbe and the bias current, none of which tracks the CMOS thresholds.

The fix is a receiver whose decision point does not depend on the common mode. Two NMOS pairs without a tail, each with a PMOS mirror load, compare sp with sn directly, and a weak latch between their outputs restores the duty cycle. The shift was also made smaller, so that sp sits near 0.9 V where the NMOS pairs are on at every corner.
