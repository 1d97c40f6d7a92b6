* IF amplifier input common-mode range on the chain's own bias, DC sweep, LO and RF off
.include chain.inc
.param vdd=3.3

vdd vdd 0 {vdd}
xbias vdd 0 vcb vqb vlob ilo iinj iif irail vref bias
xrail vdd 0 vref irail vcc rail
xlo vcc 0 0 0 vlob ilo lop_q lon_q lo_buffer
xcore vcc vdd 0 0 lop_q lon_q vcb vqb iinj ifp ifn mixer_core

* The amplifier's inputs leave the quad and take vcm with vd between them
vcm cm 0 dc 2.1
vd vd 0 dc 0.02
einp inp cm vd 0 0.5
einn inn cm vd 0 -0.5
xif vdd 0 inp inn if_out iif vref if_amp
rload if_out 0 1k
cload if_out 0 2p

.control
set num_threads=1
dc vcm 0.8 4.0 0.01
let out_high = v(if_out)
alter vd dc=-0.02
dc vcm 0.8 4.0 0.01
let gain = (dc1.out_high - v(if_out))/0.04
meas dc gain_mid find gain at=2.1

* The range ends where the gain leaves 0.1 dB of its value at 2.1 V
let deviation = abs(gain/gain_mid - 1)
meas dc cm_low_v when deviation=0.0116 fall=1
meas dc cm_high_v when deviation=0.0116 rise=last
print gain_mid cm_low_v cm_high_v
.endc
.end
