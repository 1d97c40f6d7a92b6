* two tones of -20 dBm each at 5.80 and 5.82 GHz, LO -12 dBm a side at 5.7 GHz, IF products at if_out
.include chain.inc
.param vdd=3.3

vdd vdd 0 {vdd}
xdut vdd 0 rf lop lon if_out comet_mixer

.include ports.inc
.include two_tone.inc

* The 50 ns window after 25 ns of settling, and 1 ns more, over which two_tone.tcl finds the
* IF output's remaining drift. Steps of 4 ps move the intercepts by 0.02 dB against 2 ps.
.tran 1p 76n 25n 4p
.save v(if_out)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata two_tone.txt v(if_out)
.endc
.end
