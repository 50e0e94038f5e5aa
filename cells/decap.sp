.subckt decap vcc vdd vss
* CML RAIL
* 24 x 8.4 pF = 202 pF, 0.135 mm2. The largest MIM plate the kit allows is 75 um square.
* With 0.15 nH of package the bank rings near 0.9 GHz, so each plate gets a series resistor that
* brings the bank to about 0.9 ohm, the ring's impedance, which damps it to a zeta of about 0.5.
xcc vcc ccbottom cap_cmim w=75u l=75u m=24
xrc ccbottom vss vss rsil w=5u l=14u m=24                  $ 21 ohm a plate, 0.9 ohm for the bank

* CMOS RAIL
* 6 x 8.4 pF = 51 pF, 0.034 mm2, on 0.45 nH of package: 3 ohm damps it the same way
xcd vdd cdbottom cap_cmim w=75u l=75u m=6
xrd cdbottom vss vss rsil w=5u l=12.5u m=6                 $ 19 ohm a plate, 3.2 ohm for the bank
.ends decap
