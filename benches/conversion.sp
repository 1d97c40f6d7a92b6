* conversion gain, rf 5.8 GHz -30 dBm to if_out 100 MHz, LO -12 dBm a side at 5.7 GHz
.include chain.inc
.param vdd=3.3
.param prf=-30 plo=-12
.param arf={sqrt(8*50*1e-3*10**(prf/10))}
.param alo={sqrt(8*50*1e-3*10**(plo/10))}

vdd vdd 0 {vdd}
xdut vdd 0 rf lop lon if_out comet_mixer

* PORTS
vrf rfs 0 dc 0 sin(0 {arf} 5.8g)
rrf rfs rf 50
vlop lops 0 dc 0 sin(0 {alo} 5.7g)
rlop lops lop 50
vlon lons 0 dc 0 sin(0 {-alo} 5.7g)
rlon lons lon 50
rload if_out 0 1k
cload if_out 0 2p

* One IF period, 58 RF and 57 LO cycles, after 30 ns of settling
.tran 1p 40n 30n 2p
.save v(rf) v(if_out) v(xdut.ifp) v(xdut.ifn) v(xdut.lop_q) v(xdut.lon_q)

.control
set num_threads=1
op
let i_q5_ma = 1e3*@q.xdut.xcore.xq5.qnpn13g2[ic]
let i_q7_ma = 1e3*@q.xdut.xcore.xq7.qnpn13g2[ic]
print i_q5_ma i_q7_ma
run
linearize v(rf) v(if_out) v(xdut.ifp) v(xdut.ifn) v(xdut.lop_q) v(xdut.lon_q)
let t = time
let if_i = 2*mean(v(if_out)*cos(2*pi*1e8*t))
let if_q = 2*mean(v(if_out)*sin(2*pi*1e8*t))
let rf_i = 2*mean(v(rf)*cos(2*pi*5.8e9*t))
let rf_q = 2*mean(v(rf)*sin(2*pi*5.8e9*t))
let gain_db = db(sqrt(if_i^2 + if_q^2)/sqrt(rf_i^2 + rf_q^2))
let vcm_if_v = mean((v(xdut.ifp) + v(xdut.ifn))/2)
let if_dc_v = mean(v(if_out))
let lo_drive_v = vecmax(abs(v(xdut.lop_q) - v(xdut.lon_q)))
print gain_db vcm_if_v if_dc_v lo_drive_v
.endc
.end
