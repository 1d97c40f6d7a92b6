IF path of if_amp, differential quad current to if_out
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
Iqp ifp 0 dc 0.33m ac 0.5m
Iqn ifn 0 dc 0.33m ac 0.5m 180

* AMPLIFIER AND LOAD
Xamp vdd 0 ifp ifn if_out iif vref if_amp
Rload if_out 0 1k
Cload if_out 0 2p

.control
set num_threads=1

op
let if_dc_v = v(if_out)
print if_dc_v

ac dec 50 100k 1g
let gain_diff = db(v(if_out)/(v(ifp) - v(ifn)))

* A failed meas keeps the sentinel, and the deck then exits with an error.
let h1 = -1
let h100 = -1
let if_gain_db = -1e30
meas ac h1 find vm(if_out) at=1meg
meas ac h100 find vm(if_out) at=100meg
meas ac if_gain_db find gain_diff at=1meg
if h1 le 0
  echo "error: no 1 MHz point"
  quit 1
end
if h100 le 0
  echo "error: no 100 MHz point"
  quit 1
end
if if_gain_db lt -1e29
  echo "error: no if_gain_db"
  quit 1
end

let flatness_db = abs(20*log10(h1/h100))
print flatness_db
print if_gain_db
.endc

.end
