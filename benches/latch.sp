pam4rx slicer latch with mismatch and trim

* One slicer behind the CTLE's output impedance, clocked by the lane's 8 GHz buffer. Every step
* of the trim search is a run of its own from the operating point at its code, because a DAC
* source switched off in mid-run takes about a nanosecond to die away.

.param run_number=0
.param forced_offset=0
.param code=0
.param centre=0
.param kick_centre=0
.param span=32m
.param history=0
.param kick=100m
.param period=125p
.param clock_delay=90p
.param first_edge=116p
.param pattern={history == 0 ? 4 : 2}
.csparam period={period}
.csparam first_edge={first_edge}
.func bit(value, weight) {floor(abs(value) / weight) - 2 * floor(abs(value) / (2 * weight))}

* RAILS
vcc vcc 0 {vdd}
vdd vdd 0 {vcmos}
xbias vcc 0 vbt bias

* BENCH CLOCK
* 800 mV differential open circuit with 20 ps edges, as in the lane. Its rising crossing at the
* slicer pins (first_edge) comes 16 ps after the source's at typical.
* The clock starts high and falls to its low level over 60 ps before the first rising edge.
* Runs that started from the low level sometimes stopped at the first edge with a time step too
* small in the bias cell, and a balanced start made some operating points fail.
vck_common ck_common 0 1.45
vckp ck_sourcep ck_startp pulse(-0.2 0.2 {clock_delay} 20p 20p 42.5p {period})
vckn ck_sourcen ck_startn pulse(0.2 -0.2 {clock_delay} 20p 20p 42.5p {period})
vstartp ck_startp ck_common pwl(0 0.4 {clock_delay - 70p} 0.4 {clock_delay - 10p} 0)
vstartn ck_startn ck_common pwl(0 -0.4 {clock_delay - 70p} -0.4 {clock_delay - 10p} 0)
rckp ck_sourcep ckp 50
rckn ck_sourcen ckn 50
xck8 ckp ckn sclkp sclkn vbt vcc 0 clkbuf_cml slicer=1
xwsclkp sclkp 0 cparasitic c=100f $ route to six slicers and the first divider
xwsclkn sclkn 0 cparasitic c=100f

* CLOCK LOAD OF THE OTHER FIVE SLICERS AND THE FIRST DIVIDER
* Each line carries one device of every clock pair: five master pairs (Nx=2, 0.8 mA), five
* slave pairs (Nx=2, 0.4 mA) and the divider's two latch pairs (Nx=1, 0.5 mA), merged at the
* same current density. Their collectors sit on vcc, because merged devices on moving latch
* emitters stopped some runs at the first clock edge. The extra 20 fF a line makes up for the
* collector-base charge that the latch emitters would add, so the line matches five real slicers
* and the divider within 0.3 ps in crossing time and 0.7 ps in edge.
xqloadmp vcc sclkp load_master 0 npn13G2 Nx=10
xqloadmn vcc sclkn load_master 0 npn13G2 Nx=10
xqloadmt load_master vbt load_master_emitter 0 npn13G2 Nx=15 $ 4 mA
xrloadmt load_master_emitter 0 0 rppd w=20u l=1.65u
xqloadsp vcc sclkp load_slave 0 npn13G2 Nx=10
xqloadsn vcc sclkn load_slave 0 npn13G2 Nx=10
xqloadst load_slave vbt load_slave_emitter 0 npn13G2 Nx=10 $ 2 mA
xrloadst load_slave_emitter 0 0 rppd w=20u l=3.3u
xqloaddp vcc sclkp load_divider 0 npn13G2 Nx=2
xqloaddn vcc sclkn load_divider 0 npn13G2 Nx=2
xqloaddt load_divider vbt load_divider_emitter 0 npn13G2 Nx=4 $ 1 mA
xrloaddt load_divider_emitter 0 0 rppd w=8u l=2.9u
xwloadp sclkp 0 cparasitic c=70f $ clock pins of the five slicers, 50 fF, and 20 fF as above
xwloadn sclkn 0 cparasitic c=70f

* RUN NUMBER
* Read back after each run, so that a run that made no data of its own is not mistaken for one.
vrun run_number 0 {run_number}

* DAC CODE
v6 code6 0 {code > 0 ? vcmos : 0}
v5 code5 0 {vcmos * bit(code, 32)}
v4 code4 0 {vcmos * bit(code, 16)}
v3 code3 0 {vcmos * bit(code, 8)}
v2 code2 0 {vcmos * bit(code, 4)}
v1 code1 0 {vcmos * bit(code, 2)}
v0 code0 0 {vcmos * bit(code, 1)}

* DAC START
* Every DAC source that its switches leave off starts the operating point at float_level, the
* others at their running levels. Such an emitter floats on the leakage of the off switches, and
* left to gmin stepping the operating point at code +63 failed in 4 of 16 samples at fast_hot_low.
.param float_level=0.45
.func positive_bit(weight) {bit(code, weight) * (code > 0)}
.func negative_bit(weight) {bit(code, weight) * (code < 0)}
.func source_x(weight, running) {positive_bit(weight) ? float_level : running}
.func source_y(weight, running) {negative_bit(weight) ? running : float_level}
.func source_z(weight, running) {negative_bit(weight) ? float_level : running}
.func source_w(weight, running) {positive_bit(weight) ? running : float_level}
.nodeset v(xslicer.xbit0.emitter_x)={source_x(1, 0.15)} v(xslicer.xbit0.bottom_x)={source_x(1, 0.02)}
+ v(xslicer.xbit0.emitter_y)={source_y(1, 0.15)} v(xslicer.xbit0.bottom_y)={source_y(1, 0.02)}
+ v(xslicer.xbit0.emitter_z)={source_z(1, 0.15)} v(xslicer.xbit0.bottom_z)={source_z(1, 0.02)}
+ v(xslicer.xbit0.emitter_w)={source_w(1, 0.15)} v(xslicer.xbit0.bottom_w)={source_w(1, 0.02)}
+ v(xslicer.xbit0.moved_n)={code > 0 ? float_level : 0} v(xslicer.xbit0.moved_p)={code > 0 ? 0 : float_level}
.nodeset v(xslicer.xbit1.emitter_x)={source_x(2, 0.15)} v(xslicer.xbit1.bottom_x)={source_x(2, 0.02)}
+ v(xslicer.xbit1.emitter_y)={source_y(2, 0.15)} v(xslicer.xbit1.bottom_y)={source_y(2, 0.02)}
+ v(xslicer.xbit1.emitter_z)={source_z(2, 0.15)} v(xslicer.xbit1.bottom_z)={source_z(2, 0.02)}
+ v(xslicer.xbit1.emitter_w)={source_w(2, 0.15)} v(xslicer.xbit1.bottom_w)={source_w(2, 0.02)}
+ v(xslicer.xbit1.moved_n)={code > 0 ? float_level : 0} v(xslicer.xbit1.moved_p)={code > 0 ? 0 : float_level}
.nodeset v(xslicer.xbit2.emitter_x)={source_x(4, 0.15)} v(xslicer.xbit2.bottom_x)={source_x(4, 0.02)}
+ v(xslicer.xbit2.emitter_y)={source_y(4, 0.15)} v(xslicer.xbit2.bottom_y)={source_y(4, 0.02)}
+ v(xslicer.xbit2.emitter_z)={source_z(4, 0.15)} v(xslicer.xbit2.bottom_z)={source_z(4, 0.02)}
+ v(xslicer.xbit2.emitter_w)={source_w(4, 0.15)} v(xslicer.xbit2.bottom_w)={source_w(4, 0.02)}
+ v(xslicer.xbit2.moved_n)={code > 0 ? float_level : 0} v(xslicer.xbit2.moved_p)={code > 0 ? 0 : float_level}
.nodeset v(xslicer.xbit3.emitter_x)={source_x(8, 0.15)} v(xslicer.xbit3.bottom_x)={source_x(8, 0.02)}
+ v(xslicer.xbit3.emitter_y)={source_y(8, 0.15)} v(xslicer.xbit3.bottom_y)={source_y(8, 0.02)}
+ v(xslicer.xbit3.emitter_z)={source_z(8, 0.15)} v(xslicer.xbit3.bottom_z)={source_z(8, 0.02)}
+ v(xslicer.xbit3.emitter_w)={source_w(8, 0.15)} v(xslicer.xbit3.bottom_w)={source_w(8, 0.02)}
+ v(xslicer.xbit3.moved_n)={code > 0 ? float_level : 0} v(xslicer.xbit3.moved_p)={code > 0 ? 0 : float_level}
.nodeset v(xslicer.xbit4.emitter_x)={source_x(16, 0.15)} v(xslicer.xbit4.bottom_x)={source_x(16, 0.02)}
+ v(xslicer.xbit4.emitter_y)={source_y(16, 0.15)} v(xslicer.xbit4.bottom_y)={source_y(16, 0.02)}
+ v(xslicer.xbit4.emitter_z)={source_z(16, 0.15)} v(xslicer.xbit4.bottom_z)={source_z(16, 0.02)}
+ v(xslicer.xbit4.emitter_w)={source_w(16, 0.15)} v(xslicer.xbit4.bottom_w)={source_w(16, 0.02)}
+ v(xslicer.xbit4.moved_n)={code > 0 ? float_level : 0} v(xslicer.xbit4.moved_p)={code > 0 ? 0 : float_level}
.nodeset v(xslicer.xbit5.emitter_x)={source_x(32, 0.15)} v(xslicer.xbit5.bottom_x)={source_x(32, 0.02)}
+ v(xslicer.xbit5.emitter_y)={source_y(32, 0.15)} v(xslicer.xbit5.bottom_y)={source_y(32, 0.02)}
+ v(xslicer.xbit5.emitter_z)={source_z(32, 0.15)} v(xslicer.xbit5.bottom_z)={source_z(32, 0.02)}
+ v(xslicer.xbit5.emitter_w)={source_w(32, 0.15)} v(xslicer.xbit5.bottom_w)={source_w(32, 0.02)}
+ v(xslicer.xbit5.moved_n)={code > 0 ? float_level : 0} v(xslicer.xbit5.moved_p)={code > 0 ? 0 : float_level}

* INPUT SEQUENCE
* The input starts at centre, so that the operating point and the devices' self-heating are
* those of an input held near the threshold. It then samples +kick at edge 0 and -kick at edge 2,
* and so on every fourth edge, with the levels under test in between. history 0 tests level_a
* after each +kick and level_b after each -kick. history 1 tests level_a after both.
vselect_home select_home 0 pwl(0 1 {first_edge - 0.5 * period - 10p} 1 {first_edge - 0.5 * period + 10p} 0)
vselect_start select_start 0 pulse(0 1 {first_edge - 0.5 * period - 10p} 20p 20p {period - 20p} 1)
vselect_a select_a 0 pulse(0 1 {first_edge + 0.5 * period - 10p} 20p 20p {period - 20p} {pattern * period})
vselect_low select_low 0 pulse(0 1 {first_edge + 1.5 * period - 10p} 20p 20p {period - 20p} {4 * period})
vselect_b select_b 0 pulse(0 {history == 0 ? 1 : 0} {first_edge + 2.5 * period - 10p} 20p 20p {period - 20p} {4 * period})
vselect_high select_high 0 pulse(0 1 {first_edge + 3.5 * period - 10p} 20p 20p {period - 20p} {4 * period})
bstimulus stimulus 0 v = v(select_home) * centre + (v(select_start) + v(select_high)) * (kick_centre + kick)
+ + v(select_low) * (kick_centre - kick) + v(select_a) * v(level_a) + v(select_b) * v(level_b)

* SEARCH LEVELS
* Between its test and the next, each level steps by span/2, span/4 ... against the decision it
* got, which the control block reads back with the level.
vupdate_a update_a 0 pulse(0 1 {first_edge + period + 85p} 5p 5p 25p {pattern * period})
vupdate_b update_b 0 pulse(0 {history == 0 ? 1 : 0} {first_edge + 3 * period + 85p} 5p 5p 25p {4 * period})
bupdate_a level_a 0 i = span / 30 * pow(0.5, floor((time - first_edge - period) / (pattern * period)) + 1)
+ * v(update_a) * tanh((v(qp) - v(qn)) / 0.02)
bupdate_b level_b 0 i = span / 30 * pow(0.5, floor((time - first_edge - 3 * period) / (4 * period)) + 1)
+ * v(update_b) * tanh((v(qp) - v(qn)) / 0.02)
clevel_a level_a 0 1p
clevel_b level_b 0 1p
vlevel_home level_home 0 {centre}
rlevel_a level_a level_home 1g
rlevel_b level_b level_home 1g

* DATA
vdata data_common 0 {vdd - 0.35}
binp inp_source data_common v = v(stimulus) / 2
binn inn_source data_common v = -v(stimulus) / 2
rinp inp_source inp 200 $ about one CTLE collector load
rinn inn_offset inn 200
vforced inn_offset inn_source {forced_offset} $ adds to the slicer's own offset

* SLICER
xslicer inp inn sclkp sclkn code6 code5 code4 code3 code2 code1 code0 qp qn vbt vcc vdd 0 slicer

* THERMAL START
* In the lane the slicer is clocked without pause, so each side of a latch conducts about half
* the time and both sides of a pair run at one temperature. The operating point holds the master
* decided, and the side that the solver chose would start about 3 K warmer and shift the threshold
* through the run. Until the first edge each device of a pair is held at the pair's mean rise,
* which keeps the pair's heat.
* master latch
bthermal_latchpa 0 xslicer.xqlatchpa.t i = 1 * ((v(xslicer.xqlatchpa.t) + v(xslicer.xqlatchpb.t) + v(xslicer.xqlatchna.t) + v(xslicer.xqlatchnb.t)) / 4 - v(xslicer.xqlatchpa.t)) * (time < {first_edge})
bthermal_latchpb 0 xslicer.xqlatchpb.t i = 1 * ((v(xslicer.xqlatchpa.t) + v(xslicer.xqlatchpb.t) + v(xslicer.xqlatchna.t) + v(xslicer.xqlatchnb.t)) / 4 - v(xslicer.xqlatchpb.t)) * (time < {first_edge})
bthermal_latchna 0 xslicer.xqlatchna.t i = 1 * ((v(xslicer.xqlatchpa.t) + v(xslicer.xqlatchpb.t) + v(xslicer.xqlatchna.t) + v(xslicer.xqlatchnb.t)) / 4 - v(xslicer.xqlatchna.t)) * (time < {first_edge})
bthermal_latchnb 0 xslicer.xqlatchnb.t i = 1 * ((v(xslicer.xqlatchpa.t) + v(xslicer.xqlatchpb.t) + v(xslicer.xqlatchna.t) + v(xslicer.xqlatchnb.t)) / 4 - v(xslicer.xqlatchnb.t)) * (time < {first_edge})
* slave track
bthermal_slavep 0 xslicer.xqslavep.t i = 1 * ((v(xslicer.xqslavep.t) + v(xslicer.xqslaven.t)) / 2 - v(xslicer.xqslavep.t)) * (time < {first_edge})
bthermal_slaven 0 xslicer.xqslaven.t i = 1 * ((v(xslicer.xqslavep.t) + v(xslicer.xqslaven.t)) / 2 - v(xslicer.xqslaven.t)) * (time < {first_edge})
* slave latch
bthermal_slatchp 0 xslicer.xqslatchp.t i = 1 * ((v(xslicer.xqslatchp.t) + v(xslicer.xqslatchn.t)) / 2 - v(xslicer.xqslatchp.t)) * (time < {first_edge})
bthermal_slatchn 0 xslicer.xqslatchn.t i = 1 * ((v(xslicer.xqslatchp.t) + v(xslicer.xqslatchn.t)) / 2 - v(xslicer.xqslatchn.t)) * (time < {first_edge})
* output pair
bthermal_outp 0 xslicer.xqoutp.t i = 1 * ((v(xslicer.xqoutp.t) + v(xslicer.xqoutn.t)) / 2 - v(xslicer.xqoutp.t)) * (time < {first_edge})
bthermal_outn 0 xslicer.xqoutn.t i = 1 * ((v(xslicer.xqoutp.t) + v(xslicer.xqoutn.t)) / 2 - v(xslicer.xqoutn.t)) * (time < {first_edge})

* XOR INPUT AND WIRE
xqxorp vcc qp follow_p 0 npn13G2 Nx=1 $ one unit device, as the XOR input follower
xqxorn vcc qn follow_n 0 npn13G2 Nx=1
xqsinkp follow_p vbt sink_p 0 npn13G2 Nx=1
xqsinkn follow_n vbt sink_n 0 npn13G2 Nx=1
xrsinkp sink_p 0 0 rppd w=1u l=1.27u $ about 0.3 mA at 0.1 V
xrsinkn sink_n 0 0 rppd w=1u l=1.27u
xcxorp qp 0 cparasitic c=20f $ rest of the XOR input
xcxorn qn 0 cparasitic c=20f
xcwirep qp 0 cparasitic c=30f $ route to the XOR
xcwiren qn 0 cparasitic c=30f

.control
let reach = 0.3
let resolved = 0.05

* SEARCH STATE
* Every vector that outlives one run is made here, in the constant plot, because a vector first
* made after a tran belongs to that run's plot.
* stage 0 code 0, 1 code +63, 2 code -63, 3 bisection, 4 codes of the final pair, 5 done
let stage = 0
let runs = 0
let broken = 0
let tries = 0
let shift = 0
let trim_flag = 0
let low = -63
let high = 63
let low_known = 0
let high_known = 0
let low_threshold = 0
let high_threshold = 0
let zero_threshold = 0
let zero_hysteresis = 0
let top_threshold = 0
let bottom_threshold = 0
let run_code = 0
let run_centre = 0
let run_kick_centre = 0
let run_span = 0
let run_history = 0
let run_steps = 0
let run_precise = 0
let run_ones = 0
let run_saturated = 0
let run_threshold = 0
let threshold_a = 0
let threshold_b = 0
let edges = 0
let stop = 0
let last_time = 0
let seen_run = 0
let searches = 0
let search = 0
let first_test = 0
let stride = 0
let kick_sign = 0
let below = 0
let above = 0
let step = 0
let sample = 0
let read = 0
let decision = 0
let known = 0

while (stage < 5) & (runs < 32)

  * NEXT RUN
  let run_code = 0
  let run_centre = 0
  let run_kick_centre = 0
  let run_span = 0.032
  let run_history = 0
  let run_steps = 6
  let run_precise = 1
  if stage = 0
    let run_centre = 1.5 * run_span * shift
  end
  if stage = 1
    let run_code = 63
    let run_span = 0.04
    let run_centre = zero_threshold + reach + 1.5 * run_span * shift
    let run_history = 1
  end
  if stage = 2
    let run_code = -63
    let run_span = 0.04
    let run_centre = zero_threshold - reach + 1.5 * run_span * shift
    let run_history = 1
  end
  if stage = 3
    let run_code = floor((low + high) / 2)
    let run_span = 0.016
    let run_steps = 1
    let run_precise = 0
    if high - low <= 3
      let run_steps = 5
      let run_precise = 1
    end
  end
  if stage = 4
    let run_span = 0.016
    let run_centre = 1.5 * run_span * shift
    let run_steps = 5
    if low_known = 0
      let run_code = low
    else
      let run_code = high
    end
  end
  let run_kick_centre = run_centre
  if stage >= 3
    let run_kick_centre = zero_threshold + run_code * (top_threshold - bottom_threshold) / 126
  end

  * RUN
  let edges = 4 * run_steps
  if run_history > 0
    let edges = 2 * run_steps
  end
  let run_ones = 1
  let run_saturated = 0
  let runs = runs + 1
  alterparam run_number = $&runs
  alterparam code = $&run_code
  alterparam centre = $&run_centre
  alterparam kick_centre = $&run_kick_centre
  alterparam span = $&run_span
  alterparam history = $&run_history
  reset
  let stop = first_edge + edges * period
  save v(qp) v(qn) v(stimulus) v(sclkp) v(sclkn) v(run_number)
  * A 5 ps cap stopped one run in 64 with a time step too small in the bias cell.
  tran 2p $&stop 0 4p
  let tries = tries + 1
  let last_time = time[length(time) - 1]
  let seen_run = v(run_number)[0]
  if (last_time < stop - 1e-12) | (abs(seen_run - runs) > 0.1)
    echo "latch: run $&runs at code $&run_code did not complete"
    let broken = 1
  end

  * The data changes midway between the nominal edges, so the slicer's own edge must stay near them.
  meas tran edge_seen when v(sclkp)=v(sclkn) rise=2 > /dev/null
  if abs(edge_seen - first_edge - period) > 25e-12
    echo "latch: slicer clock edge at $&edge_seen s, too far from the input sequence"
    let broken = 1
  end

  * SEARCH RESULTS
  * Each search keeps the highest level read as 0 and the lowest read as 1. An output still
  * unresolved at the read time sits on the threshold.
  let searches = 1
  if run_history = 0
    let searches = 2
  end
  let search = 0
  while search < searches
    let first_test = 1 + 2 * search
    let stride = 4
    if run_history > 0
      let stride = 2
    end
    let below = -1
    let above = 1
    let step = 0
    while step < run_steps
      let sample = first_edge + (first_test + stride * step) * period
      meas tran level find v(stimulus) at=$&sample > /dev/null
      let read = sample + 0.9 * period
      meas tran high_side find v(qp) at=$&read > /dev/null
      meas tran low_side find v(qn) at=$&read > /dev/null
      let decision = high_side - low_side
      let read = read - period
      let kick_sign = 1 - 2 * search
      if (run_history > 0) & (floor(step / 2) * 2 < step)
        let kick_sign = -1
      end
      meas tran high_side find v(qp) at=$&read > /dev/null
      meas tran low_side find v(qn) at=$&read > /dev/null
      if kick_sign * (high_side - low_side) < resolved
        echo "latch: the kick before step $&step was not decided (code $&run_code)"
        let broken = 1
      end
      if decision > resolved
        if level < above
          let above = level
        end
      else
        if decision < -resolved
          if level > below
            let below = level
          end
        else
          let below = level
          let above = level
        end
      end
      if (step = 0) & (decision <= resolved)
        let run_ones = 0
      end
      let step = step + 1
    end
    if below < -0.9
      let run_saturated = -1
      let below = above
    end
    if above > 0.9
      let run_saturated = 1
      let above = below
    end
    if search = 0
      let threshold_a = (below + above) / 2
    else
      let threshold_b = (below + above) / 2
    end
    let search = search + 1
  end
  let run_threshold = threshold_a
  if searches = 2
    let run_threshold = (threshold_a + threshold_b) / 2
  end
  echo "latch: run $&runs code $&run_code threshold $&run_threshold V after high $&threshold_a after low $&threshold_b ones at zero $&run_ones saturated $&run_saturated"
  if broken
    let stage = 5
  end

  * STAGES
  if stage = 0
    if run_saturated = 0
      let zero_threshold = run_threshold
      let zero_hysteresis = threshold_b - threshold_a
      let tries = 0
      let shift = 0
      let stage = 1
    else
      let shift = shift + run_saturated
    end
  else
  if stage = 1
    if run_saturated = 0
      let top_threshold = run_threshold
      let tries = 0
      let shift = 0
      let stage = 2
    else
      let shift = shift + run_saturated
    end
  else
  if stage = 2
    if run_saturated = 0
      let bottom_threshold = run_threshold
      let tries = 0
      let shift = 0
      let stage = 3
      * The logic stops with its trim flag unless code -63 reads ones and code +63 zeros.
      if (bottom_threshold >= 0) | (top_threshold <= 0)
        let trim_flag = 1
        let stage = 5
      end
    else
      let shift = shift + run_saturated
    end
  else
  if stage = 3
    * The first probe is code 0, which sets the side of the search. A precise run whose
    * threshold lies outside its window keeps only its decision.
    let known = run_precise
    if run_saturated <> 0
      let known = 0
    end
    if run_ones
      let low = run_code
      let low_known = known
      let low_threshold = run_threshold
    else
      let high = run_code
      let high_known = known
      let high_threshold = run_threshold
    end
    if high - low <= 1
      let tries = 0
      let shift = 0
      let stage = 4
    end
  else
  if stage = 4
    if run_saturated = 0
      if low_known = 0
        let low_known = 1
        let low_threshold = run_threshold
      else
        let high_known = 1
        let high_threshold = run_threshold
      end
      let tries = 0
      let shift = 0
    else
      let shift = shift + run_saturated
    end
  end
  end
  end
  end
  end
  if stage = 4
    if low_known & high_known
      let stage = 5
    end
  end
  if ((stage < 3) | (stage = 4)) & (tries > 2)
    echo "latch: no threshold within three search windows at stage $&stage"
    let broken = 1
    let stage = 5
  end
end

* FIGURES
* The trim keeps the code of the pair whose count lies nearer half, which with noise on the
* shorted inputs is the one whose threshold lies nearer zero, the lower one on a tie.
if (broken = 0) & (stage = 5)
  let trim_code = low
  let trimmed = low_threshold
  if abs(high_threshold) < abs(low_threshold)
    let trim_code = high
    let trimmed = high_threshold
  end
  if trim_flag
    let trim_code = 0
    let trimmed = zero_threshold
  end
  let offset_mv = 1e3 * abs(trimmed)
  let up = top_threshold - zero_threshold
  let down = zero_threshold - bottom_threshold
  let range_mv = 1e3 * up
  if down < up
    let range_mv = 1e3 * down
  end
  let step_mv = 1e3 * (top_threshold - bottom_threshold) / 126
  let untrimmed_mv = 1e3 * zero_threshold
  let hysteresis_mv = 1e3 * zero_hysteresis
  echo "offset_mv = $&offset_mv"
  echo "range_mv = $&range_mv"
  echo "step_mv = $&step_mv"
  echo "untrimmed_mv = $&untrimmed_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
  echo "trim_code = $&trim_code"
  echo "trim_flag = $&trim_flag"
  echo "runs = $&runs"
else
  echo "latch: no figures, the measurement did not complete"
end
.endc
.end
