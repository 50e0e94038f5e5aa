* Lossless 100 ps delay in the channel's port order, a known answer for the pulse response.
.subckt channel inp inn outp outn
tdelay_p inp 0 outp 0 z0=50 td=100p rel=10
tdelay_n inn 0 outn 0 z0=50 td=100p rel=10
.ends channel
