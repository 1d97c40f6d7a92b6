* supply power, LO on, RF off
.include chain.inc
.param vdd=3.3

vdd vdd 0 {vdd}
xdut vdd 0 rf lop lon if_out comet_mixer

* PORTS, RF terminated
.include ports.inc
.param rf_on=0

* 57 LO cycles after 10 ns of settling
.tran 1p 20n 10n 2p
.save v(vdd) i(vdd)

.control
set num_threads=1
run
linearize v(vdd) i(vdd)
let power_mw = -1e3*mean(v(vdd)*i(vdd))
print power_mw
.endc
.end
