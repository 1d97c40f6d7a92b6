.subckt comet_mixer vdd vss rf lop lon if_out
xbias vdd vss vcb vqb vlob ilo iinj iif irail vref bias
xrail vdd vss vref irail vcc rail
xlo vcc vss lop lon vlob ilo lop_q lon_q lo_buffer
xcore vcc vdd vss rf lop_q lon_q vcb vqb iinj ifp ifn mixer_core
xif vdd vss ifp ifn if_out iif vref if_amp

* ROUTES BETWEEN BLOCKS
* Every block is drawn, so these estimates are the only wiring outside the extracted blocks.
xwrf rf vss cparasitic c=35f          $ pad and pad wire
xwifp ifp vss cparasitic c=30f        $ collector routes to the IF amplifier
xwifn ifn vss cparasitic c=30f
xwlop lop_q vss cparasitic c=15f      $ LO routes from the buffer
xwlon lon_q vss cparasitic c=15f
xwout if_out vss cparasitic c=50f     $ IF output bus to the pin
xwvcc vcc vss cparasitic c=100f       $ rail trunk to the quad loads and the LO buffer
xwvcb vcb vss cparasitic c=30f        $ bias lines
xwvqb vqb vss cparasitic c=30f
xwvlob vlob vss cparasitic c=30f
xwvref vref vss cparasitic c=20f      $ to the rail and the IF amplifier
xwilo ilo vss cparasitic c=20f        $ bias currents
xwiinj iinj vss cparasitic c=20f
xwiif iif vss cparasitic c=20f
xwirail irail vss cparasitic c=20f
.ends comet_mixer
