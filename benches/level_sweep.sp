* transistor chain, RF 5.8 GHz swept from -20 to -4 dBm, LO -12 dBm a side, for the input 1 dB compression point
.include chain.inc
.param vdd=3.3

vdd vdd 0 {vdd}
xdut vdd 0 rf lop lon if_out comet_mixer

.include ports.inc

* One IF period after 15 ns of settling at each level; 1 dB steps around the knee
.tran 1p 25n 15n 2p
.save v(rf) v(if_out)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
foreach level -20 -18 -16 -14 -12 -11 -10 -9 -8 -7 -6 -5 -4
  alterparam prf=$level
  reset
  run
  wrdata sweep_$level v(rf) v(if_out)
end
.endc
.end
