* peak collector-emitter voltage of every npn13G2, LO on, RF -16 dBm
.include chain.inc
.param vdd=3.6

vdd vdd 0 {vdd}
xdut vdd 0 rf lop lon if_out comet_mixer

.include ports.inc
.param prf=-16

* One IF period after 30 ns of settling
.tran 1p 40n 30n 2p
.save all
.save @q.xdut.xcore.xq1.qnpn13g2[ic] @q.xdut.xcore.xq2.qnpn13g2[ic]
.save @q.xdut.xcore.xq3.qnpn13g2[ic] @q.xdut.xcore.xq4.qnpn13g2[ic]
.save @q.xdut.xcore.xq1.qnpn13g2[ie] @q.xdut.xcore.xq2.qnpn13g2[ie]
.save @q.xdut.xcore.xq3.qnpn13g2[ie] @q.xdut.xcore.xq4.qnpn13g2[ie]
.save @q.xdut.xcore.xq5a.qnpn13g2[ic] @q.xdut.xcore.xq5b.qnpn13g2[ic]
.save @q.xdut.xcore.xq5c.qnpn13g2[ic] @q.xdut.xcore.xq5d.qnpn13g2[ic]
.save @q.xdut.xcore.xq7a.qnpn13g2[ic] @q.xdut.xcore.xq7b.qnpn13g2[ic]
.save @q.xdut.xcore.xq7c.qnpn13g2[ic] @q.xdut.xcore.xq7d.qnpn13g2[ic]

.control
set num_threads=1
run
let vce = vector(27)

* INPUT STAGE
* One entry a unit, each on its own emitter
let vce[0] = vecmax(v(xdut.xcore.a)-v(xdut.xcore.q5ea))
let vce[1] = vecmax(v(xdut.xcore.a)-v(xdut.xcore.q5eb))
let vce[2] = vecmax(v(xdut.xcore.a)-v(xdut.xcore.q5ec))
let vce[3] = vecmax(v(xdut.xcore.a)-v(xdut.xcore.q5ed))
let vce[4] = vecmax(v(xdut.xcore.q6c)-v(xdut.xcore.q6ea))
let vce[5] = vecmax(v(xdut.xcore.q6c)-v(xdut.xcore.q6eb))
let vce[6] = vecmax(v(xdut.xcore.q6c)-v(xdut.xcore.q6ec))
let vce[7] = vecmax(v(xdut.xcore.q6c)-v(xdut.xcore.q6ed))
let vce[8] = vecmax(v(xdut.xcore.b)-v(xdut.xcore.q7ea))
let vce[9] = vecmax(v(xdut.xcore.b)-v(xdut.xcore.q7eb))
let vce[10] = vecmax(v(xdut.xcore.b)-v(xdut.xcore.q7ec))
let vce[11] = vecmax(v(xdut.xcore.b)-v(xdut.xcore.q7ed))

* QUAD
let vce[12] = vecmax(v(xdut.ifp)-v(xdut.xcore.a))
let vce[13] = vecmax(v(xdut.ifn)-v(xdut.xcore.a))
let vce[14] = vecmax(v(xdut.ifn)-v(xdut.xcore.b))
let vce[15] = vecmax(v(xdut.ifp)-v(xdut.xcore.b))

* LO BUFFER
let vce[16] = vecmax(v(xdut.xlo.lon_c)-v(xdut.xlo.tail))
let vce[17] = vecmax(v(xdut.xlo.lop_c)-v(xdut.xlo.tail))

* BIAS
let vce[18] = vecmax(v(xdut.xbias.core_base))
let vce[19] = vecmax(v(xdut.xbias.core_collector)-v(xdut.xbias.core_emitter))
let vce[20] = vecmax(v(xdut.xbias.stack_base))
let vce[21] = vecmax(v(xdut.xbias.ctat_collector))
let vce[22] = vecmax(v(xdut.vcb)-v(xdut.xbias.cb_emitter))
let vce[23] = vecmax(v(xdut.xbias.cb_diode)-v(xdut.xbias.cb_low))
let vce[24] = vecmax(v(xdut.xbias.qb_mid)-v(xdut.xbias.qb_low))
let vce[25] = vecmax(v(xdut.xbias.qb_low))
let vce[26] = vecmax(v(xdut.xbias.lb_diode))

let vce_peak_v = vecmax(vce)
let vce_q7_v = max(max(vce[8], vce[9]), max(vce[10], vce[11]))
let quad_a = @q.xdut.xcore.xq1.qnpn13g2[ic] + @q.xdut.xcore.xq2.qnpn13g2[ic]
let quad_b = @q.xdut.xcore.xq3.qnpn13g2[ic] + @q.xdut.xcore.xq4.qnpn13g2[ic]
let troughs = vector(2)
let troughs[0] = vecmin(quad_a)
let troughs[1] = vecmin(quad_b)
let trough_ua = 1e6*vecmin(troughs)

* FEED MARGIN
* The injection is taken from KCL at A and B over the window, where the charge of the emitter
* capacitance averages out, so no MOS inside the core is probed.
let q5_ic = @q.xdut.xcore.xq5a.qnpn13g2[ic] + @q.xdut.xcore.xq5b.qnpn13g2[ic] + @q.xdut.xcore.xq5c.qnpn13g2[ic] + @q.xdut.xcore.xq5d.qnpn13g2[ic]
let q7_ic = @q.xdut.xcore.xq7a.qnpn13g2[ic] + @q.xdut.xcore.xq7b.qnpn13g2[ic] + @q.xdut.xcore.xq7c.qnpn13g2[ic] + @q.xdut.xcore.xq7d.qnpn13g2[ic]
let span = time[length(time) - 1] - time[0]
let inject_a = integ(q5_ic + @q.xdut.xcore.xq1.qnpn13g2[ie] + @q.xdut.xcore.xq2.qnpn13g2[ie])
let inject_b = integ(q7_ic + @q.xdut.xcore.xq3.qnpn13g2[ie] + @q.xdut.xcore.xq4.qnpn13g2[ie])
let inject_a_ua = 1e6*inject_a[length(inject_a) - 1]/span
let inject_b_ua = 1e6*inject_b[length(inject_b) - 1]/span
let feed_q5_ua = 1e6*vecmin(q5_ic) - inject_a_ua
let feed_q7_ua = 1e6*vecmin(q7_ic) - inject_b_ua
let feed_margin_ua = min(feed_q5_ua, feed_q7_ua)

let vcm_if_v = mean((v(xdut.ifp) + v(xdut.ifn))/2)
print vce_peak_v vce_q7_v trough_ua vcm_if_v
print inject_a_ua inject_b_ua feed_q5_ua feed_q7_ua feed_margin_ua
.endc
.end
