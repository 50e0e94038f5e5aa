# Front end: C_L at the centre tap spreads 10% over corners

With only the clamps, the CTLE input and the wiring at the centre tap, C_L ran from 238 fF at the fast corner to 263 fF at the slow corner. Centred on the 250 fF that the T-coil is sized for, that is 4.9% either way, on the edge of the 5% allowed.

Every part at x moves the same way. The HBT junction capacitances follow the kit's corners by about 15%, the wiring follows the cap corner by 10%, and the clamp junctions move about 3% with process, temperature and the common mode, which tracks vcc.

An inverted sg13_hv gate moves the other way, about 9% lower at the slow corner than at the fast one. We replaced about 60 fF of clamp width with two 6.6 by 2 um gates (xmgatecapp, xmgatecapn). C_L now runs from 243 to 257 fF, about 3% either side of 250 fF.
