* amp, extracted
.subckt amp vdd vss inp inn out
X0 tail neg fold_neg vss sg13_hv_nmos ad=5.32p pd=29.5u as=7.42p ps=44.1u w=28u l=0.9u
X1 fold_pos pos tail vss sg13_hv_nmos w=28u l=0.9u
X2 neg out vss rppd l=19.2u w=1u
X3 level_drive level level_tail vss sg13_hv_nmos w=10u l=2u
X4 level_drive level vdd vdd sg13_hv_pmos w=10u l=2u
X5 level_drive level other vss sg13_hv_nmos w=10u l=2u
* second finger of the level device, written over two lines
X7 level_tail level level_drive vss
+ sg13_hv_nmos w = 10u l=2u $ swapped as well
Cw0 neg vss 1.2e-15
.ends amp

.subckt other vdd vss
X0 fold_neg neg tail vss sg13_hv_nmos w=28u l=0.9u
.ends other
