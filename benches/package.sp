* Package network of the rails, a bench model shared by the lane, step and clock decks.
* power_up is the ramp time of the board supplies from zero, or 0 for rails that start settled.
.subckt package vcc_die vdd_die vss_die power_up=0

* BOARD SUPPLIES
vvcc vcc_board 0 pwl(0 {power_up > 0 ? 0 : vdd} {power_up + 1p} {vdd})
vvdd vdd_board 0 pwl(0 {power_up > 0 ? 0 : vcmos} {power_up + 1p} {vcmos})

* VCC, SIX PINS AND WIRES
* A pin is a lead or ball with its substrate trace (0.05 ohm, 0.4 nH, 0.25 pF) and a bond wire
* is about 0.5 mm of 25 um gold (0.1 ohm, 0.5 nH). Parallel pins are lumped, mutual inductance left out.
rvcc_pin vcc_board vcc_pin 0.00833333
lvcc_pin vcc_pin vcc_package 6.66667e-11
cvcc_pin vcc_package 0 1.5e-12
rvcc_bond vcc_package vcc_bond 0.0166667
lvcc_bond vcc_bond vcc_die 8.33333e-11

* VDD, TWO PINS AND WIRES
rvdd_pin vdd_board vdd_pin 0.025
lvdd_pin vdd_pin vdd_package 2e-10
cvdd_pin vdd_package 0 5e-13
rvdd_bond vdd_package vdd_bond 0.05
lvdd_bond vdd_bond vdd_die 2.5e-10

* VSS, EIGHT PINS AND WIRES
rvss_pin 0 vss_pin 0.00625
lvss_pin vss_pin vss_package 5e-11
rvss_bond vss_package vss_bond 0.0125
lvss_bond vss_bond vss_die 6.25e-11
.ends package
