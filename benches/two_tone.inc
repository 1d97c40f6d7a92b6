* TWO TONES
* Norton sources across the RF source resistor, each of available power ptone, at 5.80 and
* 5.82 GHz, in place of the single RF tone. After the LO mixes them the IF holds the tones at 100
* and 120 MHz, the third-order products at 80 and 140 MHz and the beat at 20 MHz, all whole periods
* of a 50 ns window.
.param rf_on=0 ptone=-20
.param atone={sqrt(8*50*1e-3*10**(ptone/10))/50}
itone1 rfs rf dc 0 sin(0 {atone} 5.80g)
itone2 rfs rf dc 0 sin(0 {atone} 5.82g)
