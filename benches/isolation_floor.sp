* numerical floor of the isolation bench: the nominal chain at the sign-off's tolerances, then tightened
.include chain.inc
.param vdd=3.3
.param plo=-12
.param alo={sqrt(8*50*1e-3*10**(plo/10))}

vdd vdd 0 {vdd}
xdut vdd 0 rf lop lon if_out comet_mixer

* PORTS
rrf rf 0 50
vlop lops 0 dc 0 sin(0 {alo} 5.7g)
rlop lops lop 50
vlon lons 0 dc 0 sin(0 {-alo} 5.7g)
rlon lons lon 50
rload if_out 0 1k
cload if_out 0 2p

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
set signoff_plot = "$curplot"

* TIGHTENED TOLERANCES
option reltol=1e-6 vntol=1e-9 abstol=1e-15 chgtol=1e-18
tran 1p 20n 10n 0.5p
if $curplot eq $signoff_plot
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

* FLOOR
* The tightened run stands for the exact answer, so the phasor it differs by is the error of
* the sign-off's run, given also as the isolation that an LO of that size would read.
let error_i = $signoff_i - lo_i
let error_q = $signoff_q - lo_q
let floor_uv = 1e6*sqrt(error_i^2 + error_q^2)
let floor_db = -9 - 10*log10((error_i^2 + error_q^2)/(2*50)/1e-3)
print floor_uv floor_db
.endc
.end
