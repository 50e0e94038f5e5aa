pam4rx reset release of the CML dividers

* The lane's clock path from the bench clock to both 2 GHz clocks, with its route loads, released
* from reset at eight points across one 8 GHz period. The slicers and demultiplexers on the clock
* lines are left out, since they move the edges by a few ps against margins of hundreds.
.include package.sp

.param clock_delay=125p
.param first_release=0.6n
.param release={first_release}
.param phase_step=15.625p

* RAILS
xpackage vcc_die vdd_die vss_die package
xdecap vcc_die vdd_die vss_die decap
xbias vcc_die vss_die vbt bias

* BENCH CLOCK
vckp ck_sourcep ck_common pulse(-0.2 0.2 {clock_delay - 10p} 20p 20p 42.5p 125p)
vckn ck_sourcen ck_common pulse(0.2 -0.2 {clock_delay - 10p} 20p 20p 42.5p 125p)
vck_common ck_common 0 1.45
rckp ck_sourcep ckp 50
rckn ck_sourcen ckn 50
xck8 ckp ckn sclkp sclkn vbt vcc_die vss_die clkbuf_cml slicer=1
xwsclkp sclkp vss_die cparasitic c=100f
xwsclkn sclkn vss_die cparasitic c=100f

* RESETS
vrst rst_source vss_die pwl(0 {vcmos} {release} {vcmos} {release + 20p} 0)
rrst rst_source rst 100
xrst_d4 rst rst_d4 vdd_die vss_die reset_delay
xwrst_d4 rst_d4 vss_die cparasitic c=5f

* CML DIVIDERS AND CLOCK BUFFERS
xd4 sclkp sclkn rst_d4 d4_ip d4_in d4_qp d4_qn vbt vcc_die vdd_die vss_die div2_cml units=2
xcb4i d4_ip d4_in c4ip c4in vbt vcc_die vss_die clkbuf_cml
xcb4q d4_qp d4_qn c4qp c4qn vbt vcc_die vss_die clkbuf_cml
xd2i c4ip c4in rst d2i_ip d2i_in d2i_qp d2i_qn vbt vcc_die vdd_die vss_die div2_cml units=1
xcb2i d2i_ip d2i_in c2ip c2in vbt vcc_die vss_die clkbuf_cml
xd2q c4qn c4qp rst d2q_ip d2q_in d2q_qp d2q_qn vbt vcc_die vdd_die vss_die div2_cml units=1
xcb2q d2q_ip d2q_in c2qp c2qn vbt vcc_die vss_die clkbuf_cml
xwd4ip d4_ip vss_die cparasitic c=20f
xwd4in d4_in vss_die cparasitic c=20f
xwd4qp d4_qp vss_die cparasitic c=20f
xwd4qn d4_qn vss_die cparasitic c=20f
xwd2iip d2i_ip vss_die cparasitic c=20f
xwd2iin d2i_in vss_die cparasitic c=20f
xwd2iqp d2i_qp vss_die cparasitic c=20f
xwd2iqn d2i_qn vss_die cparasitic c=20f
xwd2qip d2q_ip vss_die cparasitic c=20f
xwd2qin d2q_in vss_die cparasitic c=20f
xwd2qqp d2q_qp vss_die cparasitic c=20f
xwd2qqn d2q_qn vss_die cparasitic c=20f
xwc4ip c4ip vss_die cparasitic c=50f
xwc4in c4in vss_die cparasitic c=50f
xwc4qp c4qp vss_die cparasitic c=50f
xwc4qn c4qn vss_die cparasitic c=50f
xwc2ip c2ip vss_die cparasitic c=90f
xwc2in c2in vss_die cparasitic c=90f
xwc2qp c2qp vss_die cparasitic c=80f
xwc2qn c2qn vss_die cparasitic c=80f

* START
* The operating point starts from the rails and the resets at their own levels. From 0 V on every
* node it failed at fast_hot_low in gmin stepping, source stepping and the transient operating point.
.nodeset v(vcc_die)={vdd} v(vdd_die)={vcmos} v(vss_die)=0 v(rst)={vcmos} v(rst_d4)={vcmos}

* The shunt lets the operating point converge. Without it the first iteration met a NaN in an
* HBT's temperature limit at slow, and with the resets swapped at typical as well.
.options rshunt=1e9

.csparam first_release={first_release}
.csparam phase_step={phase_step}
.csparam half={vcmos / 2}
.control
* FORMS AND MARGINS AT EACH RELEASE PHASE
* A divider counts as free once the force base of its latch A is 0.1 V below the tail base, where
* the tail carries about 95% of the current.
let form_max = -1
let delay_min = 1
let margin_i_min = 1
let margin_q_min = 1
let hold_max = -1
let settle_max = 0
let phase = 0
while phase < 8
  let release = first_release + phase * phase_step
  alterparam release = $&release
  reset
  tran 0.5p 3.2n 0 2p
  let c4i = v(c4ip) - v(c4in)
  let c4q = v(c4qp) - v(c4qn)
  let c2i = v(c2ip) - v(c2in)
  let c2q = v(c2qp) - v(c2qn)
  let d2q = v(d2q_ip) - v(d2q_in)
  let force_i = v(xd2i.abase) - v(xd2i.aforce)
  let force_q = v(xd2q.abase) - v(xd2q.aforce)
  let force_4 = v(xd4.abase) - v(xd4.aforce)

  * RELEASES
  * Each measured time starts at 0 in this run's plot, so one that finds nothing stays 0 and fails
  * the checks below instead of keeping the value of an earlier phase.
  let rst_fall = 0
  let free_i = 0
  let free_q = 0
  let free_4 = 0
  let held_4 = 0
  let first_c4i = 0
  let first_c4q = 0
  let toggle_q = 0
  let first_c2i = 0
  let edge_i = 0
  let edge_q = 0
  meas tran rst_fall when v(rst)=$&half fall=1 > /dev/null
  meas tran free_i when force_i=0.1 rise=1 > /dev/null
  meas tran free_q when force_q=0.1 rise=1 > /dev/null
  meas tran free_4 when force_4=0.1 rise=1 > /dev/null
  meas tran held_4 when v(rst_d4)=$&half fall=1 > /dev/null
  let delay = free_4 - free_i
  if free_q > free_i
    let delay = free_4 - free_q
  end

  * CLOCKS WHILE THE FIRST DIVIDER IS HELD
  meas tran hold_c4i max c4i from=$&rst_fall to=$&held_4 > /dev/null
  meas tran hold_c4q max c4q from=$&rst_fall to=$&held_4 > /dev/null
  let hold = hold_c4i
  if hold_c4q > hold
    let hold = hold_c4q
  end

  * MARGINS
  * The I divider must be free before the first c4i rise, and the Q divider must have toggled
  * before the first c4q rise, where its second latch opens.
  meas tran first_c4i when c4i=0 rise=1 td=$&rst_fall > /dev/null
  meas tran first_c4q when c4q=0 rise=1 td=$&rst_fall > /dev/null
  meas tran toggle_q when d2q=0 rise=1 td=$&rst_fall > /dev/null
  let margin_i = first_c4i - free_i
  let margin_q = first_c4q - toggle_q

  * FORM
  * c2q leads c2i by 62.5 ps in form 0 and lags it by 187.5 ps in form 1.
  meas tran first_c2i when c2i=0 rise=1 td=$&rst_fall > /dev/null
  let settle = first_c2i - rst_fall
  let late = rst_fall + 1.8e-9
  meas tran edge_i when c2i=0 rise=1 td=$&late > /dev/null
  let before = edge_i - 500e-12
  meas tran edge_q when c2q=0 rise=last from=$&before to=$&edge_i > /dev/null
  let lead = edge_i - edge_q
  if lead > 250e-12
    let lead = lead - 500e-12
  end
  let form = 9
  if abs(lead - 62.5e-12) < 31.25e-12
    let form = 0
  end
  if abs(lead + 187.5e-12) < 31.25e-12
    let form = 1
  end

  * CHECKS
  let found = (rst_fall gt 0) and (free_i gt rst_fall) and (free_q gt rst_fall) and (free_4 gt rst_fall)
  let found = found and (held_4 gt rst_fall) and (first_c4i gt rst_fall) and (first_c4q gt rst_fall)
  let found = found and (toggle_q gt rst_fall) and (first_c2i gt rst_fall) and (edge_i gt late) and (edge_q gt before)
  if found = 0
    echo "release: a measure found nothing at phase $&phase"
    let form = 9
  end

  * PRINTS
  let lead_ps = lead * 1e12
  let delay_ps = delay * 1e12
  let margin_i_ps = margin_i * 1e12
  let margin_q_ps = margin_q * 1e12
  let hold_mv = hold * 1e3
  echo "release_form_$&phase = $&form"
  echo "release_lead_ps_$&phase = $&lead_ps"
  echo "release_delay_ps_$&phase = $&delay_ps"
  echo "release_margin_i_ps_$&phase = $&margin_i_ps"
  echo "release_margin_q_ps_$&phase = $&margin_q_ps"
  if form > form_max
    let form_max = form
  end
  if delay < delay_min
    let delay_min = delay
  end
  if margin_i < margin_i_min
    let margin_i_min = margin_i
  end
  if margin_q < margin_q_min
    let margin_q_min = margin_q
  end
  if hold > hold_max
    let hold_max = hold
  end
  if settle > settle_max
    let settle_max = settle
  end
  let phase = phase + 1
end

* WORST OVER THE PHASES
let delay_min_ps = delay_min * 1e12
let margin_i_min_ps = margin_i_min * 1e12
let margin_q_min_ps = margin_q_min * 1e12
let hold_max_mv = hold_max * 1e3
let settle_max_ps = settle_max * 1e12
echo "release_form_max = $&form_max"
echo "release_delay_min_ps = $&delay_min_ps"
echo "release_margin_i_min_ps = $&margin_i_min_ps"
echo "release_margin_q_min_ps = $&margin_q_min_ps"
echo "release_hold_c4_max_mv = $&hold_max_mv"
echo "release_first_c2i_max_ps = $&settle_max_ps"
.endc
.end
