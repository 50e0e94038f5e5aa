.subckt decap vcc vdd vss
* CML RAIL
* 24 x 8.4 pF = 202 pF, 0.135 mm2. The largest MIM plate the kit allows is 75 um square.
xcc vcc vss cap_cmim w=75u l=75u m=24

* CMOS RAIL
* 6 x 8.4 pF = 51 pF, 0.034 mm2
xcd vdd vss cap_cmim w=75u l=75u m=6
.ends decap
