* s11 of the rf port, 5.0 to 6.5 GHz, LO ports terminated and still
.include chain.inc
.param vdd=3.3

vdd vdd 0 {vdd}
xdut vdd 0 rf lop lon if_out comet_mixer

* PORTS
vsrc src 0 dc 0 ac 1
rsrc src rf 50
rlop lop 0 50
rlon lon 0 50
rload if_out 0 1k
cload if_out 0 2p

.control
set num_threads=1
ac lin 31 5e9 6.5e9
let zin = 50*v(rf)/(v(src) - v(rf))
let s11 = db(abs((zin - 50)/(zin + 50)))
let s11_max_db = vecmax(s11)
print s11_max_db
.endc
.end
