* amp, extracted, one card cut short
.subckt amp vdd vss inp inn out
X0 fold_neg neg tail vss sg13_hv_nmos w=28u l=0.9u
X1 fold_pos pos sg13_hv_nmos w=28u l=0.9u
.ends amp
