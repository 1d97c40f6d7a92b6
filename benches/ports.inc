* PORT LEVELS
* A deck overrides these after its .include: rf_on and lo_on switch the sources off, ton delays them.
.param prf=-30 plo=-12 rf_on=1 lo_on=1 ton=0 rf_ac=0
.param arf={rf_on*sqrt(8*50*1e-3*10**(prf/10))}
.param alo={lo_on*sqrt(8*50*1e-3*10**(plo/10))}

* RF AND LO SOURCES
vrf rfs 0 dc 0 ac {rf_ac} sin(0 {arf} 5.8g {ton})
rrf rfs rf 50
vlop lops 0 dc 0 sin(0 {alo} 5.7g {ton})
rlop lops lop 50
vlon lons 0 dc 0 sin(0 {-alo} 5.7g {ton})
rlon lons lon 50

* IF LOAD
rload if_out 0 1k
cload if_out 0 2p
