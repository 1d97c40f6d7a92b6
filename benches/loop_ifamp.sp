Loop gain of if_amp, signal loop and output level loop
.param vdd=3.3

.include ../cells/if_amp.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vcc vcc 0 {2.6 + 0}
Vref vref 0 {1.3 + 0}
Iif vdd iif 20u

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
* Each loop is broken at the gate of one input device (XM1 of the signal loop, XMB of the
* level loop). A copy of the gate voltage, passed through a 0.16 Hz high-pass so the
* operating point is untouched, drives a source that cancels the gate's share of the
* drain current. A test source of the same gm takes its place, and the gate voltage that
* comes back is the loop gain. The gains are set from the operating point.
Esignal signal_copy 0 xamp.neg 0 1
Csignal signal_copy signal_ac 1
Rsignal signal_ac 0 1
Gsignal_cancel xamp.fold_neg xamp.tail signal_ac 0 0
Gsignal_test xamp.fold_neg xamp.tail signal_test 0 0
Vsignal_test signal_test 0 dc 0 ac 0

Elevel level_copy 0 xamp.sense 0 1
Clevel level_copy level_ac 1
Rlevel level_ac 0 1
Glevel_cancel xamp.level_mirror xamp.level_tail level_ac 0 0
Glevel_test xamp.level_mirror xamp.level_tail level_test 0 0
Vlevel_test level_test 0 dc 0 ac 0

.control
set num_threads=1

op
let gm_signal = @n.xamp.xm1.nsg13_hv_nmos[gm]
let gm_level = @n.xamp.xmb.nsg13_hv_nmos[gm]
let gm_signal_cancel = -gm_signal
let gm_level_cancel = -gm_level
alter @gsignal_cancel[gain] = gm_signal_cancel
alter @gsignal_test[gain] = gm_signal
alter @glevel_cancel[gain] = gm_level_cancel
alter @glevel_test[gain] = gm_level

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
let level_loop = -v(xamp.sense)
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

let phase_margin_deg = $signal_margin
if level_margin_deg lt phase_margin_deg
  let phase_margin_deg = level_margin_deg
end
print phase_margin_deg
.endc

.end
