* a top of two blocks and a wire load, with a second subcircuit after it
.subckt chip vdd vss in out
xone vdd vss in mid vcc first
xtwo vcc vdd vss mid out
+ second
xwire mid vss cparasitic c=10f
.ends chip

.subckt first vdd vss in out vcc
r1 in out 1k
.ends first
