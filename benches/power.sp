* supply power, LO on, RF off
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

* 57 LO cycles after 10 ns of settling
.tran 1p 20n 10n 2p
.save v(vdd) i(vdd)

.control
set num_threads=1
run
linearize v(vdd) i(vdd)
let power_mw = -1e3*mean(v(vdd)*i(vdd))
print power_mw
.endc
.end
