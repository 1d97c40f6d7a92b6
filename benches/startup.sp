* start-up: vdd ramps 0 to vdd in 10 us with RF and LO off, then conversion gain
.include chain.inc
.param vdd=3.3
.param prf=-30 plo=-12
.param arf={sqrt(8*50*1e-3*10**(prf/10))}
.param alo={sqrt(8*50*1e-3*10**(plo/10))}
.param ton=12u

vdd vdd 0 pwl(0 0 10u {vdd})
xdut vdd 0 rf lop lon if_out comet_mixer

* PORTS, silent until ton
vrf rfs 0 dc 0 sin(0 {arf} 5.8g {ton})
rrf rfs rf 50
vlop lops 0 dc 0 sin(0 {alo} 5.7g {ton})
rlop lops lop 50
vlon lons 0 dc 0 sin(0 {-alo} 5.7g {ton})
rlon lons lon 50
rload if_out 0 1k
cload if_out 0 2p

* One transient: the ramp at a 1 ns maximum step, the RF window left to the error control
* Tighter truncation control keeps the steps after the LO turns on under an LO period. With the default
* trtol of 7 they reached 0.3 to 0.6 ns at ff, wcs, 125 C and 3.0 V, and the next point never converged.
.options trtol=1
.tran 1p 12.04u 12.03u 1n uic
.save v(rf) v(if_out)

.control
set num_threads=1
run
linearize v(rf) v(if_out)
let t = time
let if_i = 2*mean(v(if_out)*cos(2*pi*1e8*t))
let if_q = 2*mean(v(if_out)*sin(2*pi*1e8*t))
let rf_i = 2*mean(v(rf)*cos(2*pi*5.8e9*t))
let rf_q = 2*mean(v(rf)*sin(2*pi*5.8e9*t))
let gain_db = db(sqrt(if_i^2 + if_q^2)/sqrt(rf_i^2 + rf_q^2))
print gain_db
.endc
.end
