* numerical floors of the isolation bench on the nominal chain: its detector's leakage and the solver's error
.include chain.inc
.param vdd=3.3

vdd vdd 0 {vdd}
xdut vdd 0 rf lop lon if_out comet_mixer

* PORTS, RF terminated
.include ports.inc
.param rf_on=0

* 57 LO cycles after 10 ns of settling, as in the isolation bench
.tran 1p 20n 10n 2p
.save v(rf)

.control
set num_threads=1

* SIGN-OFF TOLERANCES
let stop = 0
run
linearize v(rf)
let t = time
let stop = t[length(t) - 1]
if stop lt 19.99e-9
  echo "error: the run at the sign-off's tolerances stopped early"
  quit 1
end
let lo_i = 2*mean(v(rf)*cos(2*pi*5.7e9*t))
let lo_q = 2*mean(v(rf)*sin(2*pi*5.7e9*t))
let lo_signoff_uv = 1e6*sqrt(lo_i^2 + lo_q^2)
let lo_rf_signoff_db = -9 - 10*log10((lo_i^2 + lo_q^2)/(2*50)/1e-3)
print lo_signoff_uv lo_rf_signoff_db
set signoff_i = "$&lo_i"
set signoff_q = "$&lo_q"

* DETECTOR
* The bench's mean counts both ends of the window, so a few parts in 1e4 of the 2 x LO at the RF
* port fall into the LO bin. Half weights at the two ends take that out, and the phasor between
* the two readings is the detector's floor.
let n = length(t)
let w = unitvec(n)
let w[0] = 0.5
let w[n - 1] = 0.5
let trapezoid_i = 2*mean(w*v(rf)*cos(2*pi*5.7e9*t))/mean(w)
let trapezoid_q = 2*mean(w*v(rf)*sin(2*pi*5.7e9*t))/mean(w)
let harmonic_i = 2*mean(v(rf)*cos(2*pi*11.4e9*t))
let harmonic_q = 2*mean(v(rf)*sin(2*pi*11.4e9*t))
let lo_harmonic_uv = 1e6*sqrt(harmonic_i^2 + harmonic_q^2)
let lo_trapezoid_uv = 1e6*sqrt(trapezoid_i^2 + trapezoid_q^2)
let leak_i = lo_i - trapezoid_i
let leak_q = lo_q - trapezoid_q
let detector_floor_uv = 1e6*sqrt(leak_i^2 + leak_q^2)
let detector_floor_db = -9 - 10*log10((leak_i^2 + leak_q^2)/(2*50)/1e-3)
print lo_harmonic_uv lo_trapezoid_uv detector_floor_uv detector_floor_db

* TIGHTENED TOLERANCES
option reltol=1e-6 vntol=1e-9 abstol=1e-15 chgtol=1e-18
tran 1p 20n 10n 0.5p

* A 0.5 ps step leaves at least 20000 points in the window, and the linearized plot of the first
* run, still current if this one failed, has 10001.
if length(time) lt 20000
  echo "error: the tightened run made no plot"
  quit 1
end
let stop = 0
linearize v(rf)
let t = time
let stop = t[length(t) - 1]
if stop lt 19.99e-9
  echo "error: the tightened run stopped early"
  quit 1
end
let lo_i = 2*mean(v(rf)*cos(2*pi*5.7e9*t))
let lo_q = 2*mean(v(rf)*sin(2*pi*5.7e9*t))
let lo_tight_uv = 1e6*sqrt(lo_i^2 + lo_q^2)
let lo_rf_tight_db = -9 - 10*log10((lo_i^2 + lo_q^2)/(2*50)/1e-3)
print lo_tight_uv lo_rf_tight_db

* SOLVER
* The tightened run stands for the exact answer, so the phasor it differs by is the error of
* the sign-off's run, given also as the isolation that an LO of that size would read.
let error_i = $signoff_i - lo_i
let error_q = $signoff_q - lo_q
let solver_floor_uv = 1e6*sqrt(error_i^2 + error_q^2)
let solver_floor_db = -9 - 10*log10((error_i^2 + error_q^2)/(2*50)/1e-3)
print solver_floor_uv solver_floor_db
.endc
.end
