.subckt comet_mixer vdd vss rf lop lon if_out
xbias vdd vss vcb vqb vlob ilo iinj iif irail vref bias
xrail vdd vss vref irail vcc rail
xlo vcc vss lop lon vlob ilo lop_q lon_q lo_buffer
xcore vcc vdd vss rf lop_q lon_q vcb vqb iinj ifp ifn mixer_core
xif vdd vss ifp ifn if_out iif vref if_amp

* WIRES OUTSIDE THE CORE
xwrf rf vss cparasitic c=35f          $ pad and pad wire
xwifp ifp vss cparasitic c=30f        $ collector routes to the IF amplifier
xwifn ifn vss cparasitic c=30f
xwlop lop_q vss cparasitic c=15f      $ LO routes from the buffer
xwlon lon_q vss cparasitic c=15f
.ends comet_mixer
