.subckt mixer_core vcc vdd vss rf lop_q lon_q vcb vqb iinj ifp ifn
xinput rf a b vcb vss input_stage
xquad vcc vdd vss a b lop_q lon_q vqb iinj ifp ifn quad
.ends mixer_core
