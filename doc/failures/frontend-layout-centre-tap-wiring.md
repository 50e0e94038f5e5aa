# Front end layout: the clamp combs load the centre tap

The first drawn front end put 83 fF of wiring on each centre tap, as extracted by `signoff extract signoff/frontend.toml frontend` from the first matched layout. The schematic had carried an estimate of 15 fF there. Most of it came from the two clamps. Their fingers were combed on Metal2 over Metal1, so each of the 15 drain fingers of the NMOS clamp (and 6 of the PMOS clamp) ran 10 um beside ground or vcc fingers on two metal levels, and a 2 um wide Metal3 bus ran along the whole row.

We now comb both clamps in Metal1 alone, with the gate bar and the source fingers merged on the far side, and the bus is 1 um wide. The extracted wiring at x fell to 51 fF, of which 38 fF is to vss and 10 fF to vcc. That is still 36 fF above the old estimate, so the clamps would have to shrink by about that much junction and gate capacitance to keep C_L at 250 fF. The schematic is unchanged, and no bench has been run on the extracted netlist yet.
