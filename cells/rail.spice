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
xrtop vcc feedback vss rppd w=1u l=62u b=3 $ 65 kohm, 20 uA standing
xrbottom feedback vss vss rppd w=1u l=62u b=3 $ equal halves, vcc = 2 vref

* DECOUPLING
xcdecouple1 vcc vss cap_cmim w=80u l=80u $ 9.6 pF, 38 pF in four
xcdecouple2 vcc vss cap_cmim w=80u l=80u $ 9.6 pF
xcdecouple3 vcc vss cap_cmim w=80u l=80u $ 9.6 pF
xcdecouple4 vcc vss cap_cmim w=80u l=80u $ 9.6 pF

* WIRE LOADS
xwire_vcc vcc vss cparasitic c=100f $ trunk to quad and LO buffer
xwire_gate gate vss cparasitic c=20f $ gate bus of the pass array
xwire_feedback feedback vss cparasitic c=5f $ divider tap

.ends rail
