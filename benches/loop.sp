* loop gain of every feedback loop: the rail at its load extremes, the IF amplifier's three loops, the bias's CTAT loop
.include chain.inc
.param vdd=3.3

* SUPPLIES
vdd vdd 0 {vdd}
vref vref 0 {1.3 + 0}
vcc vcc 0 {2.6 + 0}
iif vdd iif 20u

* RAIL
vinject inject 0 dc 0 ac 1

* LIGHT LOAD
* The divider tap and the amplifier input are one net inside rail, so the loop is broken by
* driving that net through 1 F. A closed copy of the rail gives the divider's transfer back to it.
ilight 0 irail_light dc 10u
xlight vdd 0 vref irail_light vcc_light rail
rlight vcc_light 0 {2.6/1.4m}
cbreak_light xlight.feedback inject 1

ilight_return 0 irail_light_return dc 10u
xlight_return vdd 0 vref irail_light_return vcc_light_return rail
rlight_return vcc_light_return 0 {2.6/1.4m}
iprobe_light 0 vcc_light_return dc 0 ac 1m

* HEAVY LOAD
iheavy 0 irail_heavy dc 10u
xheavy vdd 0 vref irail_heavy vcc_heavy rail
rheavy vcc_heavy 0 {2.6/3.5m}
cbreak_heavy xheavy.feedback inject 1

iheavy_return 0 irail_heavy_return dc 10u
xheavy_return vdd 0 vref irail_heavy_return vcc_heavy_return rail
rheavy_return vcc_heavy_return 0 {2.6/3.5m}
iprobe_heavy 0 vcc_heavy_return dc 0 ac 1m

* IF AMPLIFIER
* QUAD COLLECTORS
XRLP vcc ifp 0 rppd w=1u l=3.7u
XRLN vcc ifn 0 rppd w=1u l=3.7u
Iqp ifp 0 dc 0.33m
Iqn ifn 0 dc 0.33m

* AMPLIFIER AND LOAD
Xamp vdd 0 ifp ifn if_out iif vref if_amp
Rload if_out 0 1k
Cload if_out 0 2p

* LOOP BREAKS
* Each loop is broken at the gate of its input device (XM1, XMLB, XMB), reached by its flattened
* node name. A high-passed copy of the gate voltage cancels that gate's share of the drain current
* and a test source of the same gm takes its place, so the operating point is untouched and the
* gate voltage that comes back is the loop gain.
Esignal signal_copy 0 xamp.neg 0 1
Csignal signal_copy signal_ac 1
Rsignal signal_ac 0 1
Gsignal_cancel xamp.fold_neg xamp.tail signal_ac 0 0
Gsignal_test xamp.fold_neg xamp.tail signal_test 0 0
Vsignal_test signal_test 0 dc 0 ac 0

Elevel level_copy 0 xamp.level 0 1
Clevel level_copy level_ac 1
Rlevel level_ac 0 1
Glevel_cancel xamp.level_drive xamp.level_tail level_ac 0 0
Glevel_test xamp.level_drive xamp.level_tail level_test 0 0
Vlevel_test level_test 0 dc 0 ac 0

Ecurrent current_copy 0 xamp.sense 0 1
Ccurrent current_copy current_ac 1
Rcurrent current_ac 0 1
Gcurrent_cancel xamp.vi_mirror xamp.vi_tail current_ac 0 0
Gcurrent_test xamp.vi_mirror xamp.vi_tail current_test 0 0
Vcurrent_test current_test 0 dc 0 ac 0

* CTAT LOOP
* The bias runs inside the whole chain, so its loads are the real ones. The loop is broken at the
* gate of XNfollow (ctat_follow) in the same way as the IF amplifier's loops.
xdut vdd 0 rf lop lon chain_out comet_mixer
rrf rf 0 50
rlop lop 0 50
rlon lon 0 50
rload_chain chain_out 0 1k
cload_chain chain_out 0 2p

* This loop has over 100 dB of gain, and a 1 F high-pass leaves enough of the gate term below a few
* kHz to close it again, so the copy's corner is put at 0.16 pHz. The capacitor is made large rather
* than the resistor, because a high resistance on that node fails the operating point at slow_cold.
Ectat ctat_copy 0 xdut.xbias.ctat_follow 0 1
Cctat ctat_copy ctat_ac 1e12
Rctat ctat_ac 0 1
Gctat_cancel xdut.xbias.ctat_gate xdut.xbias.ctat_base ctat_ac 0 0
Gctat_test xdut.xbias.ctat_gate xdut.xbias.ctat_base ctat_test 0 0
Vctat_test ctat_test 0 dc 0 ac 0

.control
set num_threads=1

* OPERATING POINT
op
let vcc_light_v = v(vcc_light)
let vcc_heavy_v = v(vcc_heavy)
print vcc_light_v vcc_heavy_v

* IF AMPLIFIER LOOPS
let gm_signal = @n.xamp.xm1.nsg13_hv_nmos[gm]
let gm_level = @n.xamp.xmlb.nsg13_hv_nmos[gm]
let gm_current = @n.xamp.xmb.nsg13_hv_nmos[gm]
let gm_signal_cancel = -gm_signal
let gm_level_cancel = -gm_level
let gm_current_cancel = -gm_current
alter @gsignal_cancel[gain] = gm_signal_cancel
alter @gsignal_test[gain] = gm_signal
alter @glevel_cancel[gain] = gm_level_cancel
alter @glevel_test[gain] = gm_level
alter @gcurrent_cancel[gain] = gm_current_cancel
alter @gcurrent_test[gain] = gm_current

* SIGNAL LOOP
* A failed meas keeps its sentinel, and the deck then exits with an error.
alter vsignal_test ac = 1
ac dec 40 1k 10g
let signal_loop = -v(xamp.neg)
let signal_db = db(signal_loop)
let signal_deg = 180/pi*cph(signal_loop)
let signal_dc_db = -1e30
let signal_cross_hz = -1
let signal_cross_deg = 1e30
meas ac signal_dc_db find signal_db at=1k
meas ac signal_cross_hz when signal_db=0 fall=1
meas ac signal_cross_deg find signal_deg when signal_db=0 fall=1
if signal_dc_db lt 20
  echo "error: signal loop gain missing or below 20 dB"
  quit 1
end
if signal_cross_hz le 0
  echo "error: signal loop has no 0 dB crossing"
  quit 1
end
if signal_cross_deg gt 1e29
  echo "error: signal loop phase missing"
  quit 1
end
let signal_margin_deg = 180 + signal_cross_deg
print signal_dc_db signal_cross_hz signal_margin_deg
set signal_margin = "$&signal_margin_deg"

* LEVEL LOOP
alter vsignal_test ac = 0
alter vlevel_test ac = 1
ac dec 40 1k 10g
let level_loop = -v(xamp.level)
let level_db = db(level_loop)
let level_deg = 180/pi*cph(level_loop)
let level_dc_db = -1e30
let level_cross_hz = -1
let level_cross_deg = 1e30
meas ac level_dc_db find level_db at=1k
meas ac level_cross_hz when level_db=0 fall=1
meas ac level_cross_deg find level_deg when level_db=0 fall=1
if level_dc_db lt 20
  echo "error: level loop gain missing or below 20 dB"
  quit 1
end
if level_cross_hz le 0
  echo "error: level loop has no 0 dB crossing"
  quit 1
end
if level_cross_deg gt 1e29
  echo "error: level loop phase missing"
  quit 1
end
let level_margin_deg = 180 + level_cross_deg
print level_dc_db level_cross_hz level_margin_deg
set level_margin = "$&level_margin_deg"

* OUTPUT CURRENT LOOP
alter vlevel_test ac = 0
alter vcurrent_test ac = 1
ac dec 40 1k 10g
let current_loop = -v(xamp.sense)
let current_db = db(current_loop)
let current_deg = 180/pi*cph(current_loop)
let current_dc_db = -1e30
let current_cross_hz = -1
let current_cross_deg = 1e30
meas ac current_dc_db find current_db at=1k
meas ac current_cross_hz when current_db=0 fall=1
meas ac current_cross_deg find current_deg when current_db=0 fall=1
if current_dc_db lt 20
  echo "error: output current loop gain missing or below 20 dB"
  quit 1
end
if current_cross_hz le 0
  echo "error: output current loop has no 0 dB crossing"
  quit 1
end
if current_cross_deg gt 1e29
  echo "error: output current loop phase missing"
  quit 1
end
let current_margin_deg = 180 + current_cross_deg
print current_dc_db current_cross_hz current_margin_deg

let if_margin_deg = min($signal_margin, $level_margin)
if current_margin_deg lt if_margin_deg
  let if_margin_deg = current_margin_deg
end
print if_margin_deg
set if_margin = "$&if_margin_deg"

* RAIL LOOP
alter vcurrent_test ac = 0
ac dec 20 10 10G
let divider_light = v(xlight_return.feedback)/v(vcc_light_return)
let divider_heavy = v(xheavy_return.feedback)/v(vcc_heavy_return)
let loop_light = -divider_light*v(vcc_light)/v(inject)
let loop_heavy = -divider_heavy*v(vcc_heavy)/v(inject)
let phase_light = 180/pi*cph(loop_light)
let phase_heavy = 180/pi*cph(loop_heavy)

* UNITY GAIN AND MARGIN
* A failed meas keeps the value it had, so every result starts from an impossible one.
let unity_light_hz = -1
let unity_heavy_hz = -1
meas ac unity_light_hz when vdb(loop_light)=0 fall=1
meas ac unity_heavy_hz when vdb(loop_heavy)=0 fall=1
if unity_light_hz < 0
  echo loop_rail: no unity-gain crossing at the light load
  quit 1
end
if unity_heavy_hz < 0
  echo loop_rail: no unity-gain crossing at the heavy load
  quit 1
end

let phase_light_at_unity = 1000
let phase_heavy_at_unity = 1000
meas ac phase_light_at_unity find phase_light at=unity_light_hz
meas ac phase_heavy_at_unity find phase_heavy at=unity_heavy_hz
if phase_light_at_unity > 999
  echo loop_rail: no phase at the light load crossing
  quit 1
end
if phase_heavy_at_unity > 999
  echo loop_rail: no phase at the heavy load crossing
  quit 1
end

let rail_margin_deg = min(180 + phase_light_at_unity, 180 + phase_heavy_at_unity)
print rail_margin_deg

set rail_margin = "$&rail_margin_deg"

* CTAT LOOP
* A loop gain near 1e5 needs the gate term cancelled to about 1 part in 1e6, finer than the
* operating point repeats (a few parts in 1e7 at slow_cold). gm is read again from the sweep's
* own operating point, and the part of the gate term left over is taken out of the result.
op
let gm_ctat = @n.xdut.xbias.xnfollow.nsg13_hv_nmos[gm]
if gm_ctat lt 1u
  echo "error: XNfollow carries no current, the bias did not start"
  quit 1
end
let gm_ctat_cancel = -gm_ctat
alter @gctat_cancel[gain] = gm_ctat_cancel
alter @gctat_test[gain] = gm_ctat
set gm_ctat = "$&gm_ctat"

* Its dominant pole lies near 250 Hz at tt, so the sweep starts at 1 mHz.
alter vctat_test ac = 1
ac dec 20 1m 10g
let gm_used = $gm_ctat
let gm_sweep = @n.xdut.xbias.xnfollow.nsg13_hv_nmos[gm]
let gm_left = gm_sweep - gm_used
let ctat_gm_shift = abs(gm_left/gm_used)
if ctat_gm_shift gt 1e-4
  echo "error: the CTAT loop break is not clean, the sweep moved the operating point"
  quit 1
end
let measured = -v(xdut.xbias.ctat_follow)
let ctat_correction = abs(gm_left*measured[0]/gm_used)
print ctat_gm_shift ctat_correction
let ctat_loop = gm_sweep*measured/(gm_used - gm_left*measured)
let ctat_db = db(ctat_loop)
let ctat_deg = 180/pi*cph(ctat_loop)
let ctat_dc_db = -1e30
let ctat_cross_hz = -1
let ctat_cross_deg = 1e30
meas ac ctat_dc_db find ctat_db at=1m
meas ac ctat_cross_hz when ctat_db=0 fall=1
meas ac ctat_cross_deg find ctat_deg when ctat_db=0 fall=1
if ctat_dc_db lt 20
  echo "error: CTAT loop gain missing or below 20 dB"
  quit 1
end
if ctat_cross_hz le 0
  echo "error: CTAT loop has no 0 dB crossing"
  quit 1
end
if ctat_cross_deg gt 1e29
  echo "error: CTAT loop phase missing"
  quit 1
end

* At 3.6 V the open loop starts from 180 degrees, because the conductance at ctat_follow turns
* slightly negative (an open-loop pole in the right half plane, which the closed loop holds). The
* phase at the crossing is therefore brought into -360 to 0 degrees before the margin is taken.
let ctat_dc_deg = ctat_deg[0]
while ctat_cross_deg gt 0
  let ctat_cross_deg = ctat_cross_deg - 360
end
while ctat_cross_deg le -360
  let ctat_cross_deg = ctat_cross_deg + 360
end
let ctat_margin_deg = 180 + ctat_cross_deg
print ctat_dc_db ctat_dc_deg ctat_cross_hz ctat_margin_deg

let phase_margin_deg = min($rail_margin, $if_margin)
if ctat_margin_deg lt phase_margin_deg
  let phase_margin_deg = ctat_margin_deg
end
print phase_margin_deg
.endc
.end
