.subckt if_amp vdd vss inp inn out iif vref

* BIAS
XMNB iif iif vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ iif diode, 5 uA/um
* The output source and the first stage run from the flat vref/20 kohm current. On the bias's
* PTAT iif the first stage's current doubled from -40 to 125 C, and the whole chain's IF gain at
* 100 MHz then moved by 0.9 dB between slow_cold and fast_hot.
XMPX flat vi_gate vdd vdd sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ copy of XMVI, 65 uA
XMNX flat flat vss vss sg13_hv_nmos w=13u l=1u ng=1 as=4.42p ad=4.42p ps=26.7u pd=26.7u $ density of XMNB
XMNP pbias flat vss vss sg13_hv_nmos w=11u l=1u ng=2 as=3.74p ad=2.09p ps=23.4u pd=11.8u $ 55 uA, sets XMS
XMPB pbias pbias vdd vdd sg13_hv_pmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ density of XMS
XMNF pfold flat vss vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u $ 40 uA flat, fold current holds cold
XMPF pfold pfold vdd vdd sg13_hv_pmos w=3.5u l=0.9u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ density of XMF1/XMF2
XMNC pcascode flat vss vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u $ 40 uA flat
XMPC pcascode pcascode vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ narrow, fold sources keep 0.5 V
XCPB pbias vdd cap_cmim w=25u l=25u $ 0.9 pF, XMS drain swing off pbias
XCPF pfold vdd cap_cmim w=25u l=25u $ 0.9 pF decoupling

* INPUT PAIR
XMT tail flat vss vss sg13_hv_nmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=187u pd=166u $ 0.8 mA flat, loop crossing steady over corners
XM1 fold_neg neg tail vss sg13_hv_nmos w=28u l=0.9u ng=4 as=7.42p ad=5.32p ps=44.1u pd=29.5u $ 1.6 mS, 65 fF at neg, long for offset
XM2 fold_pos pos tail vss sg13_hv_nmos w=28u l=0.9u ng=4 as=7.42p ad=5.32p ps=44.1u pd=29.5u $ matches XM1

* FOLDED CASCODE
XMF1 fold_neg pfold vdd vdd sg13_hv_pmos w=60u l=0.9u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u $ 0.7 mA, long for offset
XMF2 fold_pos pfold vdd vdd sg13_hv_pmos w=60u l=0.9u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u $ 0.7 mA, long for offset
XMC1 mirror pcascode fold_neg vdd sg13_hv_pmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u $ 0.3 mA, fold pole near 3 GHz
XMC2 drive pcascode fold_pos vdd sg13_hv_pmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u $ 0.3 mA, fold pole near 3 GHz
XMD mirror mirror vss vss sg13_hv_nmos w=60u l=0.9u ng=4 as=15.9p ad=11.4p ps=92.1u pd=61.5u $ long for offset
XMX drive mirror vss vss sg13_hv_nmos w=60u l=0.9u ng=4 as=15.9p ad=11.4p ps=92.1u pd=61.5u $ long for offset

* OUTPUT STAGE
XMO out drive vss vss sg13_hv_nmos w=360u l=0.45u ng=20 as=73.8p ad=68.4p ps=404u pd=368u $ 17 mS, 3.3 mA at 0.3 V
XMS out pbias vdd vdd sg13_hv_pmos w=750u l=0.45u ng=50 as=147p ad=142p ps=800u pd=769u $ 75x, 4.5 mA, top of the 100 MHz swing at 3.0 V
XRZ drive zero vss rppd w=1u l=1u $ 0.3 kohm, zero above the output pole
XCC zero out cap_cmim w=20u l=20u $ 0.6 pF, loop crossing near 220 MHz

* GAIN NETWORK
XR1N inn neg vss rppd w=1u l=19.2u $ 5 kohm unit, light load on the quad
XR2N neg out vss rppd w=1u l=19.2u $ 5 kohm unit
XR1P inp pos vss rppd w=1u l=19.2u $ 5 kohm unit
XR2P pos level vss rppd w=1u l=19.2u $ 5 kohm unit

* VREF FILTER
XRF vref vref_filtered vss rppd w=0.5u l=190u $ 100 kohm, gate load only
XCF vref_filtered vss cap_cmim w=80u l=80u $ 9.6 pF, corner near 170 kHz

* OUTPUT LEVEL
* R2P returns to a follower copy of the filtered vref, so the level is vref plus this loop's
* offset and no current enters the gain network. Between the loop's crossing and the corner of
* XCLL the level node is the follower's 1/gm, which R2P's signal current turns into gain peaking
* near 15 MHz (0.2 dB with a 380 ohm follower), so the follower is wide and runs at 1.1 mA.
XMLT level_tail iif vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 20 uA
XMLA level_mirror vref_filtered level_tail vss sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u $ large area for offset
XMLB level_drive level level_tail vss sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u $ matches XMLA
XMLP level_mirror level_mirror vdd vdd sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u $ weak inversion, little room under vdd
XMLQ level_drive level_mirror vdd vdd sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u $ matches XMLP
XMLF vdd level_drive level vss sg13_hv_nmos w=240u l=1u ng=24 as=50.6p ad=45.6p ps=283u pd=249u $ follower, 1/gm under 140 ohm
XMLS level flat vss vss sg13_hv_nmos w=240u l=1u ng=24 as=50.6p ad=45.6p ps=283u pd=249u $ 1.2 mA flat, R2P brings in 60 to 115 uA
XCLC level_drive vdd cap_cmim w=36.5u l=36.5u $ 2 pF, dominant pole, crossing near 6.5 MHz
XCLL level vss cap_cmim w=80u l=80u $ 9.6 pF, holds the level at 100 MHz

* OUTPUT SOURCE CURRENT
XMVT vi_tail iif vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 20 uA
XMA vi_gate vref_filtered vi_tail vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ wide, tail headroom at vref
XMB vi_mirror sense vi_tail vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ matches XMA
XMPA vi_gate vi_mirror vdd vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ density of XMVI
XMPM vi_mirror vi_mirror vdd vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ density of XMVI
XMVI sense vi_gate vdd vdd sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ 65 uA, long for ratio
XRS1 sense sense2 vss rppd w=1u l=19.2u $ 5 kohm unit
XRS2 sense2 sense3 vss rppd w=1u l=19.2u $ 5 kohm unit
XRS3 sense3 sense4 vss rppd w=1u l=19.2u $ 5 kohm unit
XRS4 sense4 vss vss rppd w=1u l=19.2u $ 5 kohm unit
XRL vi_gate vi_zero vss rppd w=1u l=19.2u $ 5 kohm, near 1/gm of XMVI
XCL vi_zero sense cap_cmim w=26u l=26u $ 1 pF, loop near 14 MHz

* WIRE LOADS
XW1 neg vss cparasitic c=10f $ gain network to XM1
XW2 pos vss cparasitic c=10f $ gain network to XM2
XW3 drive vss cparasitic c=20f $ cascode to XMO gate
XW4 out vss cparasitic c=50f $ output bus to pin
XW5 level vss cparasitic c=20f $ level bus to R2P
.ends if_amp
