pam4rx slicer clock path

* The bench clock through the 8 GHz buffer onto the slicer clock line, with the lane's loads: six
* slicers on held data at the CTLE output level, the first divider running and the route.
.include corner.spice
.include cells.spice
.include package.sp
.include settings.sp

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

* SLICERS ON HELD DATA
* The data sits at the CTLE output level behind about the CTLE's load resistance.
vdatap datap_source 0 {vdd - 0.35 + 0.1}
vdatan datan_source 0 {vdd - 0.35 - 0.1}
rdatap datap_source dp 90
rdatan datan_source dn 90
xs1 dp dn sclkp sclkn vss_die vss_die vss_die vss_die vss_die vss_die vss_die t1p t1n vbt vcc_die vdd_die vss_die slicer
xs2 dp dn sclkp sclkn vss_die vss_die vss_die vss_die vss_die vss_die vss_die t2p t2n vbt vcc_die vdd_die vss_die slicer
xs3 dp dn sclkp sclkn vss_die vss_die vss_die vss_die vss_die vss_die vss_die t3p t3n vbt vcc_die vdd_die vss_die slicer
xs4 dp dn sclkn sclkp vss_die vss_die vss_die vss_die vss_die vss_die vss_die t4p t4n vbt vcc_die vdd_die vss_die slicer
xs5 dp dn sclkn sclkp vss_die vss_die vss_die vss_die vss_die vss_die vss_die t5p t5n vbt vcc_die vdd_die vss_die slicer
xs6 dp dn sclkn sclkp vss_die vss_die vss_die vss_die vss_die vss_die vss_die t6p t6n vbt vcc_die vdd_die vss_die slicer

* FIRST DIVIDER AND ITS BUFFERS
vrst rst_source 0 pwl(0 {vcmos} 0.3n {vcmos} 0.32n 0)
rrst rst_source rst 100
xd4 sclkp sclkn rst d4_ip d4_in d4_qp d4_qn vbt vcc_die vdd_die vss_die div2_cml units=2
xcb4i d4_ip d4_in c4ip c4in vbt vcc_die vss_die clkbuf_cml
xcb4q d4_qp d4_qn c4qp c4qn vbt vcc_die vss_die clkbuf_cml
xwd4ip d4_ip vss_die cparasitic c=20f
xwd4in d4_in vss_die cparasitic c=20f
xwd4qp d4_qp vss_die cparasitic c=20f
xwd4qn d4_qn vss_die cparasitic c=20f
xwc4ip c4ip vss_die cparasitic c=50f
xwc4in c4in vss_die cparasitic c=50f
xwc4qp c4qp vss_die cparasitic c=50f
xwc4qn c4qn vss_die cparasitic c=50f

.csparam stop={stop}
.control
* Every node is kept, since the headroom of the slicer xs1 and the divider xd4 is read from
* their internal nodes.
tran 0.5p $&stop 0 2p
write clock.raw all
.endc
.end
