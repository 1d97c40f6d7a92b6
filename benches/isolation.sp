* LO-to-RF isolation at 5.7 GHz, LO -12 dBm a side, RF port terminated in 50 ohm
.include chain.inc
.param vdd=3.3

vdd vdd 0 {vdd}
xdut vdd 0 rf lop lon if_out comet_mixer

* PORTS, RF terminated
.include ports.inc
.param rf_on=0

* 57 LO cycles after 10 ns of settling
.tran 1p 20n 10n 2p
.save v(rf)

.control
set num_threads=1
run
linearize v(rf)
let t = time
let lo_i = 2*mean(v(rf)*cos(2*pi*5.7e9*t))
let lo_q = 2*mean(v(rf)*sin(2*pi*5.7e9*t))
let p_rf_dbm = 10*log10((lo_i^2 + lo_q^2)/(2*50)/1e-3)
let lo_rf_db = -9 - p_rf_dbm
print p_rf_dbm lo_rf_db
.endc
.end
