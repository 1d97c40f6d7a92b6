* IF output level, mean of if_out with the LO running and the RF off
.include chain.inc
.param vdd=3.3

vdd vdd 0 {vdd}
xdut vdd 0 rf lop lon if_out comet_mixer

.include ports.inc
.param rf_on=0

* 57 LO cycles after 10 ns of settling
.tran 1p 20n 10n 2p
.save v(if_out) v(xdut.ifp) v(xdut.ifn)

.control
set num_threads=1

* An end time left at zero means the run or its linearize failed.
let stop = 0
run
linearize v(if_out) v(xdut.ifp) v(xdut.ifn)
let t = time
let stop = t[length(t) - 1]
if stop lt 19.99e-9
  echo "error: the transient stopped early"
  quit 1
end

let if_level_mv = 1e3*mean(v(if_out))
let collector_offset_mv = 1e3*mean(v(xdut.ifp) - v(xdut.ifn))
print if_level_mv collector_offset_mv
.endc
.end
