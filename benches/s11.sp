* s11 of the rf port, 5.0 to 6.5 GHz, LO ports terminated and still
.include chain.inc
.param vdd=3.3

vdd vdd 0 {vdd}
xdut vdd 0 rf lop lon if_out comet_mixer

* PORTS, LO terminated
.include ports.inc
.param rf_on=0 lo_on=0 rf_ac=1

.control
set num_threads=1
ac lin 31 5e9 6.5e9
let zin = 50*v(rf)/(v(rfs) - v(rf))
let s11 = db(abs((zin - 50)/(zin + 50)))
let s11_max_db = vecmax(s11)
print s11_max_db
wrdata s11_curve.txt s11
.endc
.end
