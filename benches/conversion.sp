* conversion gain, rf 5.8 GHz -30 dBm to if_out 100 MHz, LO -12 dBm a side at 5.7 GHz
.include chain.inc
.param vdd=3.3

vdd vdd 0 {vdd}
xdut vdd 0 rf lop lon if_out comet_mixer

.include ports.inc

* One IF period, 58 RF and 57 LO cycles, after 30 ns of settling. Steps of 4 ps move the gain by
* 0.005 dB against 2 ps (tt, 27 C, 3.3 V and slow_cold, -40 C, 3.0 V).
.tran 1p 40n 30n 4p
.save v(rf) v(if_out) v(xdut.ifp) v(xdut.ifn) v(xdut.lop_q) v(xdut.lon_q)

.control
set num_threads=1
op
let i_q5_ma = 1e3*(@q.xdut.xcore.xq5a.qnpn13g2[ic] + @q.xdut.xcore.xq5b.qnpn13g2[ic] + @q.xdut.xcore.xq5c.qnpn13g2[ic] + @q.xdut.xcore.xq5d.qnpn13g2[ic])
let i_q7_ma = 1e3*(@q.xdut.xcore.xq7a.qnpn13g2[ic] + @q.xdut.xcore.xq7b.qnpn13g2[ic] + @q.xdut.xcore.xq7c.qnpn13g2[ic] + @q.xdut.xcore.xq7d.qnpn13g2[ic])
print i_q5_ma i_q7_ma
run
linearize v(rf) v(if_out) v(xdut.ifp) v(xdut.ifn) v(xdut.lop_q) v(xdut.lon_q)
.include gain.inc
let vcm_if_v = mean((v(xdut.ifp) + v(xdut.ifn))/2)
let if_dc_v = mean(v(if_out))
let lo_drive_v = vecmax(abs(v(xdut.lop_q) - v(xdut.lon_q)))
print gain_db vcm_if_v if_dc_v lo_drive_v
.endc
.end
