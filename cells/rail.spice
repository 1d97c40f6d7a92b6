.subckt rail vdd vss vref irail vcc

* TAIL MIRROR
xmbias irail irail vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ irail diode, 10 uA
xmtail tail irail vss vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ twice xmbias, 20 uA tail

* ERROR AMPLIFIER
xminput1 mirror feedback tail vss sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ weak inversion at 10 uA
xminput2 gate vref tail vss sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ matches xminput1
xmload1 mirror mirror vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ long L for gain
xmload2 gate mirror vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xmload1

* PASS DEVICE
xmpass vcc gate vdd vdd sg13_hv_pmos w=240u l=0.45u ng=48 as=47.1p ad=45.6p ps=268.84u pd=258.24u $ 3.5 mA at 0.3 V drop, ss 125 C

* MILLER COMPENSATION
xcmiller gate vcc cap_cmim w=36.5u l=36.5u $ 2 pF, about 80 deg margin

* FEEDBACK DIVIDER
xrtop1 vcc top_mid vss rppd w=1u l=125.9u $ 65 kohm as two straight halves, 20 uA standing
xrtop2 top_mid feedback vss rppd w=1u l=125.9u
xrbottom1 feedback bottom_mid vss rppd w=1u l=125.9u $ equal to the top, vcc = 2 vref
xrbottom2 bottom_mid vss vss rppd w=1u l=125.9u

* DECOUPLING
* 38 pF as eight halves, because one MIM may cover at most 5625 um2
xcdecouple1 vcc vss cap_cmim w=80u l=40u
xcdecouple2 vcc vss cap_cmim w=80u l=40u
xcdecouple3 vcc vss cap_cmim w=80u l=40u
xcdecouple4 vcc vss cap_cmim w=80u l=40u
xcdecouple5 vcc vss cap_cmim w=80u l=40u
xcdecouple6 vcc vss cap_cmim w=80u l=40u
xcdecouple7 vcc vss cap_cmim w=80u l=40u
xcdecouple8 vcc vss cap_cmim w=80u l=40u

.ends rail
