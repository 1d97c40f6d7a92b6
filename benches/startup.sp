* start-up: vdd ramps 0 to vdd in 10 us with RF and LO off, then conversion gain
.include chain.inc
.param vdd=3.3

vdd vdd 0 pwl(0 0 10u {vdd})
xdut vdd 0 rf lop lon if_out comet_mixer

* PORTS, silent until ton
.include ports.inc
.param ton=12u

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
.include gain.inc
print gain_db
.endc
.end
