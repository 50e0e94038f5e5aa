# Front end layout: the clamp combs load the centre tap

The first drawn front end put 83 fF of wiring on each centre tap, as extracted by `signoff extract signoff/frontend.toml frontend` from the first matched layout. The schematic had carried an estimate of 15 fF there. Most of it came from the two clamps. Their fingers were combed on Metal2 over Metal1, so each of the 15 drain fingers of the NMOS clamp (and 6 of the PMOS clamp) ran 10 um beside ground or vcc fingers on two metal levels, and a 2 um wide Metal3 bus ran along the whole row.

We now comb both clamps in Metal1 alone, with the gate bar and the source fingers merged on the far side, and the bus is 1 um wide. The extracted wiring at x fell to 51 fF, of which 38 fF is to vss and 10 fF to vcc. That is still 36 fF above the old estimate.

The clamps kept their widths all the same. We ran the AC deck (benches/frontend.sp) at typical on commit 24eb9ae with the new T-coil, once as built and once in a scratch copy with every extracted capacitor removed from the netlist. C_L read 254.7 fF on the extracted front end and 205.9 fF on its devices alone, against 233.9 fF on the schematic without wire loads. Magic gives the clamps one device a finger with the kit's own junction areas, which carry about 28 fF less than the schematic's multi-finger devices, so the drawn wiring brings C_L back to within 2% of the 250 fF budget. The T-coil is sized on the measured 255 fF (doc/tcoil.md).
