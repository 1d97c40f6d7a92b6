* IF path of the whole chain, differential current at the quad collectors to if_out
.include chain.inc
.param vdd=3.3

vdd vdd 0 {vdd}
xdut vdd 0 rf lop lon if_out comet_mixer

.include ports.inc
.param rf_on=0 lo_on=0

* QUAD CURRENT
* The AC current enters at the collectors, so the quad, the loads and the rail stay in the path.
iqp xdut.ifp 0 dc 0 ac 0.5m
iqn xdut.ifn 0 dc 0 ac 0.5m 180

.control
set num_threads=1

op
let if_dc_v = v(if_out)
print if_dc_v

ac dec 50 1 100meg
let path_db = db(v(if_out))
let gain_diff = db(v(if_out)/(v(xdut.ifp) - v(xdut.ifn)))

* A failed meas keeps the sentinel, and the deck then exits with an error.
let path_max_db = -1e30
let path_min_db = 1e30
let path_peak_hz = -1
let if_gain_db = -1e30
meas ac path_max_db max path_db from=1 to=100meg
meas ac path_min_db min path_db from=1 to=100meg
meas ac path_peak_hz max_at path_db from=1 to=100meg
meas ac if_gain_db find gain_diff at=1meg
if path_max_db lt -1e29
  echo "error: no highest IF gain"
  quit 1
end
if path_min_db gt 1e29
  echo "error: no lowest IF gain"
  quit 1
end
if path_peak_hz lt 0
  echo "error: no frequency of the highest IF gain"
  quit 1
end
if if_gain_db lt -1e29
  echo "error: no if_gain_db"
  quit 1
end

let flatness_db = path_max_db - path_min_db
let flatness_peak_hz = path_peak_hz
let path_1hz_db = path_db[0]
print flatness_db flatness_peak_hz path_1hz_db if_gain_db
.endc

.end
