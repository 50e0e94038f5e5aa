pam4rx CMOS end: clock trees and deserialiser capture with sixteen loads

* RAILS
* Ideal rails, because this bench checks drive and timing and the package network is not part of it.
vcc vcc 0 {vdd}
vdd vdd 0 {vcmos}
vi_clock_converter vdd vdd_clock_converter 0
vi_data_converter vdd vdd_data_converter 0
vi_tree2g vdd vdd_tree2g 0
vi_tree250 vdd vdd_tree250 0
vi_deser vdd vdd_deser 0
vi_div vdd vdd_div 0
vi_loads vdd vdd_loads 0
xbias vcc 0 vbt bias

* CML CLOCK
* The level of clkbuf_cml (slicer=0), 1.44 V common mode and 340 mV differential peak, with the rising
* crossing at 0.25 ns and every 0.5 ns after.
vclockp clock_source_p 0 pulse(1.27 1.61 240p 20p 20p 230p 500p)
vclockn clock_source_n 0 pulse(1.61 1.27 240p 20p 20p 230p 500p)
rclockp clock_source_p c2p 50
rclockn clock_source_n c2n 50

* DEMULTIPLEXER OUTPUT
* PRBS-7 from seed 0x7F at 2 Gb/s, as a demux_cml output on the same clock. Bit j starts with the
* crossing at 0.05 + 0.5 j ns, 50 ps after a falling clock crossing, which is the middle of the cell's
* clock to output delay over the corners (38 to 61 ps). Each source gives the drop below vcc.
vdatap vcc data_source_p pwl(0p 0 3540p 0 3560p 0.3 6540p 0.3 6560p 0 7040p 0 7060p 0.3 9540p 0.3
+ 9560p 0 10540p 0 10560p 0.3 12540p 0.3 12560p 0 13040p 0 13060p 0.3 13540p 0.3
+ 13560p 0 14040p 0 14060p 0.3 15540p 0.3 15560p 0 17540p 0 17560p 0.3 18540p 0.3
+ 18560p 0 19040p 0 19060p 0.3 20540p 0.3 20560p 0 21040p 0 21060p 0.3 21540p 0.3
+ 21560p 0 22540p 0 22560p 0.3 23540p 0.3 23560p 0 25040p 0 25060p 0.3 25540p 0.3
+ 25560p 0 26040p 0 26060p 0.3 26540p 0.3 26560p 0 27040p 0 27060p 0.3 28040p 0.3
+ 28060p 0 30540p 0 30560p 0.3 31040p 0.3 31060p 0 31540p 0 31560p 0.3 33540p 0.3
+ 33560p 0 35040p 0 35060p 0.3 36540p 0.3 36560p 0 37040p 0 37060p 0.3 38040p 0.3
+ 38060p 0 38540p 0 38560p 0.3 39540p 0.3 39560p 0 40540p 0 40560p 0.3 41040p 0.3
+ 41060p 0 42040p 0 42060p 0.3 42540p 0.3 42560p 0 43040p 0 43060p 0.3 43540p 0.3
+ 43560p 0 44540p 0 44560p 0.3 45040p 0.3 45060p 0 47040p 0 47060p 0.3 47540p 0.3
+ 47560p 0 48540p 0 48560p 0.3 50040p 0.3 50060p 0 51040p 0 51060p 0.3 51540p 0.3
+ 51560p 0 52040p 0 52060p 0.3 53040p 0.3 53060p 0 53540p 0 53560p 0.3 54040p 0.3
+ 54060p 0 55540p 0 55560p 0.3 56040p 0.3 56060p 0 57540p 0 57560p 0.3 58540p 0.3
+ 58560p 0 59540p 0 59560p 0.3 60540p 0.3 60560p 0 61040p 0 61060p 0.3 61540p 0.3
+ 61560p 0 62040p 0 62060p 0.3 62540p 0.3 62560p 0 63040p 0 63060p 0.3 63540p 0.3
+ 63560p 0 67040p 0 67060p 0.3 70040p 0.3 70060p 0 70540p 0 70560p 0.3 73040p 0.3
+ 73060p 0 74040p 0 74060p 0.3)
vdatan vcc data_source_n pwl(0p 0.3 3540p 0.3 3560p 0 6540p 0 6560p 0.3 7040p 0.3 7060p 0 9540p 0
+ 9560p 0.3 10540p 0.3 10560p 0 12540p 0 12560p 0.3 13040p 0.3 13060p 0 13540p 0
+ 13560p 0.3 14040p 0.3 14060p 0 15540p 0 15560p 0.3 17540p 0.3 17560p 0 18540p 0
+ 18560p 0.3 19040p 0.3 19060p 0 20540p 0 20560p 0.3 21040p 0.3 21060p 0 21540p 0
+ 21560p 0.3 22540p 0.3 22560p 0 23540p 0 23560p 0.3 25040p 0.3 25060p 0 25540p 0
+ 25560p 0.3 26040p 0.3 26060p 0 26540p 0 26560p 0.3 27040p 0.3 27060p 0 28040p 0
+ 28060p 0.3 30540p 0.3 30560p 0 31040p 0 31060p 0.3 31540p 0.3 31560p 0 33540p 0
+ 33560p 0.3 35040p 0.3 35060p 0 36540p 0 36560p 0.3 37040p 0.3 37060p 0 38040p 0
+ 38060p 0.3 38540p 0.3 38560p 0 39540p 0 39560p 0.3 40540p 0.3 40560p 0 41040p 0
+ 41060p 0.3 42040p 0.3 42060p 0 42540p 0 42560p 0.3 43040p 0.3 43060p 0 43540p 0
+ 43560p 0.3 44540p 0.3 44560p 0 45040p 0 45060p 0.3 47040p 0.3 47060p 0 47540p 0
+ 47560p 0.3 48540p 0.3 48560p 0 50040p 0 50060p 0.3 51040p 0.3 51060p 0 51540p 0
+ 51560p 0.3 52040p 0.3 52060p 0 53040p 0 53060p 0.3 53540p 0.3 53560p 0 54040p 0
+ 54060p 0.3 55540p 0.3 55560p 0 56040p 0 56060p 0.3 57540p 0.3 57560p 0 58540p 0
+ 58560p 0.3 59540p 0.3 59560p 0 60540p 0 60560p 0.3 61040p 0.3 61060p 0 61540p 0
+ 61560p 0.3 62040p 0.3 62060p 0 62540p 0 62560p 0.3 63040p 0.3 63060p 0 63540p 0
+ 63560p 0.3 67040p 0.3 67060p 0 70040p 0 70060p 0.3 70540p 0.3 70560p 0 73040p 0
+ 73060p 0.3 74040p 0.3 74060p 0)
rdatap data_source_p dp 50
rdatan data_source_n dn 50

* CONVERTERS
xclock_converter c2p c2n clk2g_root vbt vcc vdd_clock_converter 0 cml2cmos_clock
xdata_converter dp dn d vbt vcc vdd_data_converter 0 cml2cmos
xcw_root clk2g_root 0 cparasitic c=10f $ converter to the divider and the tree, side by side
xcw_d d 0 cparasitic c=10f

* WORD CLOCK DIVIDER
* Clocked before the tree, so the two trees' delays cancel in the load point.
vreset reset_source 0 pwl(0 {vcmos} 3n {vcmos} 3.02n 0)
rreset reset_source rst 100
xdiv clk2g_root rst clk250_root clk125 vdd_div 0 div_cmos
xcw_250 clk250_root 0 cparasitic c=5f
xcw_125 clk125 0 cparasitic c=15f
xlogic_n logic_clock clk125 0 0 sg13_lv_nmos w=1.5u l=0.13u $ a logic clock input, as deser8's word clock input
xlogic_p logic_clock clk125 vdd_loads vdd_loads sg13_lv_pmos w=2.25u l=0.13u

* CLOCK TREES
xtree2g clk2g_root clk2g_0 vdd_tree2g 0 clkbuf_cmos
xtree250 clk250_root clk250_0 vdd_tree250 0 clkbuf_cmos

* ROUTES
* 150 fF each, about 1 mm of 1 um Metal3 at the kit's 88 mohm/sq, in four sections with four
* deserialisers at each tap. The whole deser8 sits at the far end.
xr2g_1 clk2g_0 clk2g_1 Rparasitic r=22
xr2g_2 clk2g_1 clk2g_2 Rparasitic r=22
xr2g_3 clk2g_2 clk2g_3 Rparasitic r=22
xr2g_4 clk2g_3 clk2g_far Rparasitic r=22
xc2g_1 clk2g_1 0 cparasitic c=37.5f
xc2g_2 clk2g_2 0 cparasitic c=37.5f
xc2g_3 clk2g_3 0 cparasitic c=37.5f
xc2g_4 clk2g_far 0 cparasitic c=37.5f
xr250_1 clk250_0 clk250_1 Rparasitic r=22
xr250_2 clk250_1 clk250_2 Rparasitic r=22
xr250_3 clk250_2 clk250_3 Rparasitic r=22
xr250_4 clk250_3 clk250_far Rparasitic r=22
xc250_1 clk250_1 0 cparasitic c=37.5f
xc250_2 clk250_2 0 cparasitic c=37.5f
xc250_3 clk250_3 0 cparasitic c=37.5f
xc250_4 clk250_far 0 cparasitic c=37.5f

* OTHER FIFTEEN DESERIALISERS
.subckt deser8_clock_inputs clk2g clk250 vdd vss count=4
* first inverter of each clock path of deser8, count of them side by side, each loaded by the next
xg1n g1 clk2g vss vss sg13_lv_nmos w={count*0.5e-6} l=0.13u ng={count}
xg1p g1 clk2g vdd vdd sg13_lv_pmos w={count*0.75e-6} l=0.13u ng={count}
xg2n g2 g1 vss vss sg13_lv_nmos w={count*1e-6} l=0.13u ng={count}
xg2p g2 g1 vdd vdd sg13_lv_pmos w={count*1.5e-6} l=0.13u ng={count}
xb1n wb clk250 vss vss sg13_lv_nmos w={count*1.5e-6} l=0.13u ng={count}
xb1p wb clk250 vdd vdd sg13_lv_pmos w={count*2.25e-6} l=0.13u ng={count}
xb2n wa wb vss vss sg13_lv_nmos w={count*2e-6} l=0.13u ng={count}
xb2p wa wb vdd vdd sg13_lv_pmos w={count*3e-6} l=0.13u ng={count}
.ends deser8_clock_inputs
xtap1 clk2g_1 clk250_1 vdd_loads 0 deser8_clock_inputs count=4
xtap2 clk2g_2 clk250_2 vdd_loads 0 deser8_clock_inputs count=4
xtap3 clk2g_3 clk250_3 vdd_loads 0 deser8_clock_inputs count=4
xtap4 clk2g_far clk250_far vdd_loads 0 deser8_clock_inputs count=3

* DESERIALISER
xdeser d clk2g_far clk250_far q7 q6 q5 q4 q3 q2 q1 q0 vdd_deser 0 deser8

* ROUTES TO THE LOGIC
* Estimated as minimum-width Metal2 at 0.44 ohm/um and 0.2 fF/um, half the wire at each end. The even
* bits get 0.1 mm, as from a deser8 beside the logic, and the odd bits 0.5 mm, as from one at the end
* of the row, so that one deser8 shows both the shortest and the longest delay. Each route ends on a
* logic input with the size of the D input of the kit's sg13g2_dfrbp_1.
.subckt logic_input q pin vdd vss length=100
xcnear q vss cparasitic c={length*1e-16}
xroute q pin Rparasitic r={length*0.44}
xcfar pin vss cparasitic c={length*1e-16}
xn pinb pin vss vss sg13_lv_nmos w=0.42u l=0.13u
xp pinb pin vdd vdd sg13_lv_pmos w=0.42u l=0.13u
.ends logic_input
xlq0 q0 logic_q0 vdd_loads 0 logic_input length=100
xlq1 q1 logic_q1 vdd_loads 0 logic_input length=500
xlq2 q2 logic_q2 vdd_loads 0 logic_input length=100
xlq3 q3 logic_q3 vdd_loads 0 logic_input length=500
xlq4 q4 logic_q4 vdd_loads 0 logic_input length=100
xlq5 q5 logic_q5 vdd_loads 0 logic_input length=500
xlq6 q6 logic_q6 vdd_loads 0 logic_input length=100
xlq7 q7 logic_q7 vdd_loads 0 logic_input length=500

.control
save v(vdd) v(c2p) v(c2n) v(dp) v(dn) v(d) v(clk2g_root) v(clk2g_far) v(clk250_root) v(clk250_far) v(clk125)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
save v(logic_q0) v(logic_q1) v(logic_q2) v(logic_q3) v(logic_q4) v(logic_q5) v(logic_q6) v(logic_q7)
save v(clk250_1)
save v(xdeser.fa) v(xdeser.wa) v(xdeser.d12) v(xdeser.s0)
save i(vi_clock_converter) i(vi_data_converter) i(vi_tree2g) i(vi_tree250) i(vi_deser) i(vi_div)
tran 1p 72n 0 2p

let half = v(vdd)[0] / 2

* BITS SENT
compose sent values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0
+ 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0
+ 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0
+ 1 0 0 0 0 0 1 1 0 0

* CLOCKS AT THE FARTHEST LOAD
* Each cycle runs from one rising edge at the tree input to the next, from 12 ns on.
foreach clock clk2g clk250
  let high = 10
  let low = -10
  let period_min = 1
  let period_max = 0
  let duty_min = 1
  let duty_max = 0
  let root_duty_min = 1
  let root_duty_max = 0
  let rise_min = 1
  let rise_max = 0
  let fall_min = 1
  let fall_max = 0
  let cycles = 0
  meas tran root_rise when v($clock[1]_root)=$&half rise=1 td=12n > /dev/null
  meas tran far_rise when v($clock[1]_far)=$&half rise=1 td=$&root_rise > /dev/null
  while root_rise < 62n
    unlet root_fall far_fall root_next far_next top bottom
    meas tran root_fall when v($clock[1]_root)=$&half fall=1 td=$&root_rise > /dev/null
    meas tran far_fall when v($clock[1]_far)=$&half fall=1 td=$&root_fall > /dev/null
    meas tran root_next when v($clock[1]_root)=$&half rise=1 td=$&root_fall > /dev/null
    meas tran far_next when v($clock[1]_far)=$&half rise=1 td=$&root_next > /dev/null
    meas tran top max v($clock[1]_far) from=$&far_rise to=$&far_next > /dev/null
    meas tran bottom min v($clock[1]_far) from=$&far_rise to=$&far_next > /dev/null
    let period = far_next - far_rise
    let duty = (far_fall - far_rise) / period
    let root_duty = (root_fall - root_rise) / (root_next - root_rise)
    let rise = far_rise - root_rise
    let fall = far_fall - root_fall
    if top < high
      let high = top
    end
    if bottom > low
      let low = bottom
    end
    if period < period_min
      let period_min = period
    end
    if period > period_max
      let period_max = period
    end
    if duty < duty_min
      let duty_min = duty
    end
    if duty > duty_max
      let duty_max = duty
    end
    if root_duty < root_duty_min
      let root_duty_min = root_duty
    end
    if root_duty > root_duty_max
      let root_duty_max = root_duty
    end
    if rise < rise_min
      let rise_min = rise
    end
    if rise > rise_max
      let rise_max = rise
    end
    if fall < fall_min
      let fall_min = fall
    end
    if fall > fall_max
      let fall_max = fall
    end
    let root_rise = root_next
    let far_rise = far_next
    let cycles = cycles + 1
  end
  let period_min = 1e12 * period_min
  let period_max = 1e12 * period_max
  let duty_min = 100 * duty_min
  let duty_max = 100 * duty_max
  let root_duty_min = 100 * root_duty_min
  let root_duty_max = 100 * root_duty_max
  let rise_min = 1e12 * rise_min
  let rise_max = 1e12 * rise_max
  let fall_min = 1e12 * fall_min
  let fall_max = 1e12 * fall_max
  echo $clock[1]_cycles = $&cycles
  echo $clock[1]_high_v = $&high
  echo $clock[1]_low_v = $&low
  echo $clock[1]_period_min_ps = $&period_min
  echo $clock[1]_period_max_ps = $&period_max
  echo $clock[1]_duty_min_pct = $&duty_min
  echo $clock[1]_duty_max_pct = $&duty_max
  echo $clock[1]_root_duty_min_pct = $&root_duty_min
  echo $clock[1]_root_duty_max_pct = $&root_duty_max
  echo $clock[1]_tree_rise_min_ps = $&rise_min
  echo $clock[1]_tree_rise_max_ps = $&rise_max
  echo $clock[1]_tree_fall_min_ps = $&fall_min
  echo $clock[1]_tree_fall_max_ps = $&fall_max
end

* CONVERTERS
* Clock converter over ten cycles, data converter over every data edge from 12 ns on, each from the
* zero crossing at its input pins to the middle of its output.
let clock_in = v(c2p) - v(c2n)
let data_in = v(dp) - v(dn)
let clock_min = 1
let clock_max = 0
meas tran root_rise when v(clk2g_root)=$&half rise=1 td=12n > /dev/null
let cycle = 0
while cycle < 10
  unlet cml_rise cml_fall root_fall
  let before = root_rise - 400p
  meas tran cml_rise when clock_in=0 rise=1 td=$&before > /dev/null
  meas tran cml_fall when clock_in=0 fall=1 td=$&root_rise > /dev/null
  meas tran root_fall when v(clk2g_root)=$&half fall=1 td=$&cml_fall > /dev/null
  let delays = vector(2)
  let delays[0] = root_rise - cml_rise
  let delays[1] = root_fall - cml_fall
  if vecmin(delays) < clock_min
    let clock_min = vecmin(delays)
  end
  if vecmax(delays) > clock_max
    let clock_max = vecmax(delays)
  end
  unlet root_rise
  meas tran root_rise when v(clk2g_root)=$&half rise=1 td=$&root_fall > /dev/null
  let cycle = cycle + 1
end
let data_min = 1
let data_max = 0
let data_edges = 0
let position = 24
while position < 130
  if sent[position] ne sent[position - 1]
    unlet cml_edge out_edge
    let before = 50p + 500p * position - 100p
    meas tran cml_edge when data_in=0 cross=1 td=$&before > /dev/null
    meas tran out_edge when v(d)=$&half cross=1 td=$&cml_edge > /dev/null
    let delay = out_edge - cml_edge
    if delay < data_min
      let data_min = delay
    end
    if delay > data_max
      let data_max = delay
    end
    let data_edges = data_edges + 1
  end
  let position = position + 1
end
let clock_min = 1e12 * clock_min
let clock_max = 1e12 * clock_max
let data_min = 1e12 * data_min
let data_max = 1e12 * data_max
echo clock_converter_delay_min_ps = $&clock_min
echo clock_converter_delay_max_ps = $&clock_max
echo data_converter_edges = $&data_edges
echo data_converter_delay_min_ps = $&data_min
echo data_converter_delay_max_ps = $&data_max

* SAMPLING FLIP-FLOP
* For each shift clock edge at the flip-flops: the last change of d before it, the next change after
* it, and the change of s0 that it causes.
let setup_min = 1
let hold_min = 1
let s0_min = 1
let s0_max = 0
meas tran edge when v(xdeser.fa)=$&half rise=1 td=12n > /dev/null
while edge < 64n
  unlet change next_change s0_change
  let before = edge - 500p
  meas tran change when v(xdeser.d12)=$&half cross=1 td=$&before > /dev/null
  if change < edge
    if edge - change < setup_min
      let setup_min = edge - change
    end
  end
  meas tran next_change when v(xdeser.d12)=$&half cross=1 td=$&edge > /dev/null
  if next_change - edge < hold_min
    let hold_min = next_change - edge
  end
  meas tran s0_change when v(xdeser.s0)=$&half cross=1 td=$&edge > /dev/null
  if s0_change < edge + 500p
    if s0_change - edge < s0_min
      let s0_min = s0_change - edge
    end
    if s0_change - edge > s0_max
      let s0_max = s0_change - edge
    end
  end
  let after = edge + 100p
  meas tran edge when v(xdeser.fa)=$&half rise=1 td=$&after > /dev/null
end

* PARALLEL LOAD
let point_min = 1
let point_max = 0
let room_min = 1
meas tran load when v(xdeser.wa)=$&half rise=1 td=12n > /dev/null
while load < 64n
  unlet shift_before shift_after
  let before = load - 500p
  meas tran shift_before when v(xdeser.fa)=$&half rise=1 td=$&before > /dev/null
  meas tran shift_after when v(xdeser.fa)=$&half rise=1 td=$&load > /dev/null
  if load - shift_before < point_min
    let point_min = load - shift_before
  end
  if load - shift_before > point_max
    let point_max = load - shift_before
  end
  if shift_after - load < room_min
    let room_min = shift_after - load
  end
  let after = load + 1n
  meas tran load when v(xdeser.wa)=$&half rise=1 td=$&after > /dev/null
end
let after_s0 = 1e12 * (point_min - s0_max)
let before_next = 1e12 * (room_min + s0_min)
let setup_min = 1e12 * setup_min
let hold_min = 1e12 * hold_min
let s0_min = 1e12 * s0_min
let s0_max = 1e12 * s0_max
let point_min = 1e12 * point_min
let point_max = 1e12 * point_max
echo d_setup_ps = $&setup_min
echo d_hold_ps = $&hold_min
echo shift_to_s0_min_ps = $&s0_min
echo shift_to_s0_max_ps = $&s0_max
echo load_point_min_ps = $&point_min
echo load_point_max_ps = $&point_max
echo load_after_s0_ps = $&after_s0
echo load_before_next_ps = $&before_next

* WORDS
* Sixteen words from the first parallel load after reset, each read at the next falling edge of
* clk250, are held against the bits sent. Word n must carry bits 8 n + L to 8 n + L + 7 in q0 to q7,
* with one latency L for all. Every latency tried keeps all 128 bits inside the bits sent.
let received = 0 * vector(128)
let reversed = 0 * vector(128)
let reads = 0 * vector(16)
meas tran read when v(clk250_far)=$&half rise=1 td=3.2n > /dev/null
let n = 0
while n < 16
  let after = read + 1n
  unlet read
  meas tran read when v(clk250_far)=$&half fall=1 td=$&after > /dev/null
  let reads[n] = read
  foreach bit 0 1 2 3 4 5 6 7
    unlet level
    meas tran level find v(q$bit) at=$&read > /dev/null
    let index = 8 * n + $bit
    let received[index] = level gt half
    let index = 8 * n + 7 - $bit
    let reversed[index] = level gt half
  end
  let n = n + 1
end
let errors = 0 * vector(15)
let errors_reversed = 0 * vector(15)
let latency = 0
while latency < 15
  let expected = sent[latency, latency + 127]
  let errors[latency] = 128 * mean(abs(received - expected))
  let errors_reversed[latency] = 128 * mean(abs(reversed - expected))
  let latency = latency + 1
end
let mismatches = vecmin(errors)
let latency = 0
while errors[latency] > mismatches
  let latency = latency + 1
end
let others = errors
let others[latency] = 128
let next_best = vecmin(others)
let reversed_best = vecmin(errors_reversed)
let launch = 50p + 500p * (8 * vector(16) + 7 + latency)
let read_after_launch = reads - launch
let read_after_min = 1e9 * vecmin(read_after_launch)
let read_after_max = 1e9 * vecmax(read_after_launch)
echo words_compared = 16
echo word_bits_compared = 128
echo word_mismatches = $&mismatches
echo word_latency_bits = $&latency
echo word_mismatches_next_latency = $&next_best
echo word_mismatches_reversed = $&reversed_best
echo q7_launch_to_read_min_ns = $&read_after_min
echo q7_launch_to_read_max_ns = $&read_after_max

* OUTPUTS AT THE LOGIC
* From each rising edge of clk250 at the divider's output, where the logic takes its clock, to every
* change of an output at its logic pin in the next half period. A bit is searched for its crossing only
* when its lowest and highest level in that half period lie on either side of vdd/2, because a search
* that finds nothing would stop the run.
let short_min = 1
let short_max = 0
let long_min = 1
let long_max = 0
let output_changes = 0
let skew_max = 0
meas tran clock_rise when v(clk250_root)=$&half rise=1 td=12n > /dev/null
while clock_rise < 62n
  let window_end = clock_rise + 2n
  unlet near_rise far_rise
  meas tran near_rise when v(clk250_1)=$&half rise=1 td=$&clock_rise > /dev/null
  meas tran far_rise when v(clk250_far)=$&half rise=1 td=$&clock_rise > /dev/null
  if far_rise - near_rise > skew_max
    let skew_max = far_rise - near_rise
  end
  foreach bit 0 1 2 3 4 5 6 7
    unlet top bottom
    meas tran top max v(logic_q$bit) from=$&clock_rise to=$&window_end > /dev/null
    meas tran bottom min v(logic_q$bit) from=$&clock_rise to=$&window_end > /dev/null
    if top > half
      if bottom < half
        unlet change
        meas tran change when v(logic_q$bit)=$&half cross=1 td=$&clock_rise > /dev/null
        let delay = change - clock_rise
        let odd = $bit % 2
        if odd = 0
          if delay < short_min
            let short_min = delay
          end
          if delay > short_max
            let short_max = delay
          end
        else
          if delay < long_min
            let long_min = delay
          end
          if delay > long_max
            let long_max = delay
          end
        end
        let output_changes = output_changes + 1
      end
    end
  end
  let after = clock_rise + 1n
  unlet clock_rise
  meas tran clock_rise when v(clk250_root)=$&half rise=1 td=$&after > /dev/null
end
let output_min = 1e12 * short_min
if long_min < short_min
  let output_min = 1e12 * long_min
end
let output_max = 1e12 * long_max
if short_max > long_max
  let output_max = 1e12 * short_max
end
let nearest_min = output_min - 1e12 * skew_max
let short_min = 1e12 * short_min
let short_max = 1e12 * short_max
let long_min = 1e12 * long_min
let long_max = 1e12 * long_max
let skew_max = 1e12 * skew_max
echo deser8_output_changes = $&output_changes
echo deser8_output_delay_min_ps = $&output_min
echo deser8_output_delay_max_ps = $&output_max
echo deser8_output_short_route_min_ps = $&short_min
echo deser8_output_short_route_max_ps = $&short_max
echo deser8_output_long_route_min_ps = $&long_min
echo deser8_output_long_route_max_ps = $&long_max
echo clk250_route_skew_ps = $&skew_max
echo deser8_output_delay_nearest_min_ps = $&nearest_min

* CURRENTS
* Mean over twelve word clock periods from a rising edge of clk250.
meas tran start when v(clk250_root)=$&half rise=1 td=12n > /dev/null
let stop = start + 48n
foreach block clock_converter data_converter tree2g tree250 deser div
  unlet current
  meas tran current avg i(vi_$block[1]) from=$&start to=$&stop > /dev/null
  let microamps = 1e6 * current
  let microwatts = microamps * v(vdd)[0]
  echo $block[1]_current_ua = $&microamps
  echo $block[1]_power_uw = $&microwatts
end
.endc
.end
