rail loop gain at the light and heavy load
.include ../cells/rail.spice
.param vdd=3.3

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vreference vref 0 dc 1.30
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

.control
set num_threads=1

* OPERATING POINT
op
let vcc_light_v = v(vcc_light)
let vcc_heavy_v = v(vcc_heavy)
print vcc_light_v vcc_heavy_v

* LOOP GAIN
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

let phase_margin_deg = min(180 + phase_light_at_unity, 180 + phase_heavy_at_unity)
print phase_margin_deg
.endc

.end
