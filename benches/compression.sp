* gain compression of the chain, conversion gain at -16 dBm less that at -30 dBm, LO -12 dBm a side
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
.save v(rf) v(if_out)

.control
set num_threads=1

* SMALL SIGNAL
* An end time left at zero means the run or its linearize failed.
let stop = 0
run
linearize v(rf) v(if_out)
let t = time
let stop = t[length(t) - 1]
if stop lt 39.99e-9
  echo "error: the -30 dBm transient stopped early"
  quit 1
end
let if_i = 2*mean(v(if_out)*cos(2*pi*1e8*t))
let if_q = 2*mean(v(if_out)*sin(2*pi*1e8*t))
let rf_i = 2*mean(v(rf)*cos(2*pi*5.8e9*t))
let rf_q = 2*mean(v(rf)*sin(2*pi*5.8e9*t))
let rf_small = sqrt(rf_i^2 + rf_q^2)
let gain_small_db = db(sqrt(if_i^2 + if_q^2)/rf_small)
print gain_small_db
set gain_small = "$&gain_small_db"
set rf_small = "$&rf_small"

* LARGE SIGNAL
* The second run keeps the first's mismatch draw, so the difference is the compression alone.
alterparam prf=-16
reset
let stop = 0
run
linearize v(rf) v(if_out)
let t = time
let stop = t[length(t) - 1]
if stop lt 39.99e-9
  echo "error: the -16 dBm transient stopped early"
  quit 1
end
let if_i = 2*mean(v(if_out)*cos(2*pi*1e8*t))
let if_q = 2*mean(v(if_out)*sin(2*pi*1e8*t))
let rf_i = 2*mean(v(rf)*cos(2*pi*5.8e9*t))
let rf_q = 2*mean(v(rf)*sin(2*pi*5.8e9*t))
let rf_large = sqrt(rf_i^2 + rf_q^2)
let gain_large_db = db(sqrt(if_i^2 + if_q^2)/rf_large)

* A stale plot or a parameter that did not take leaves the drive where it was.
let rise_db = db(rf_large/$rf_small)
if abs(rise_db - 14) gt 0.5
  echo "error: the RF drive rose by $&rise_db dB, not 14 dB"
  quit 1
end

let gain_small_db = $gain_small
let compression_db = gain_large_db - gain_small_db
print gain_large_db compression_db
.endc
.end
