* s11 of the rf port, 5.0 to 6.5 GHz
.include ../cells/input_stage.spice
.param vdd=3.3

vsrc src 0 dc 0 ac 1
rsrc src rf 50
xdut rf a b vcb 0 input_stage
* Stand-ins for the quad emitters and the bias until the chain is wired
vcb vcb 0 {1.594 + 0}
va a 0 {vdd - 2.0}
vb b 0 {vdd - 2.0}

.control
set num_threads=1
ac lin 31 5e9 6.5e9
let zin = 50*v(rf)/(v(src)-v(rf))
let s11 = db(abs((zin-50)/(zin+50)))
let s11_max_db = vecmax(s11)
print s11_max_db
.endc
.end
