* gain compression of the chain, conversion gain at -16 dBm less that at -30 dBm, LO -12 dBm a side
.include chain.inc
.param vdd=3.3

vdd vdd 0 {vdd}
xdut vdd 0 rf lop lon if_out comet_mixer

.include ports.inc

* One IF period, 58 RF and 57 LO cycles, after 30 ns of settling. Steps of 4 ps move the
* compression by 0.001 dB against 2 ps (tt, 125 C and slow_cold, -40 C, 3.0 V).
.tran 1p 40n 30n 4p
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
.include gain.inc
let rf_small = rf_amplitude
let gain_small_db = gain_db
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
.include gain.inc
let rf_large = rf_amplitude
let gain_large_db = gain_db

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
