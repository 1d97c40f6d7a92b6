.subckt if_amp vdd vss inp inn out iif vref

* PTAT BIAS
XMNB iif iif vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ iif diode, 5 uA/um
XMNF pfold iif vss vss sg13_hv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u $ 60 uA
XMPF pfold pfold vdd vdd sg13_hv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ density of XMF1/XMF2
XCPF pfold vdd cap_cmim w=25u l=25u $ 0.9 pF decoupling

* FLAT BIAS
* The output source runs from the flat vref/20 kohm current, so the top of the swing holds hot.
XMPX flat vi_gate vdd vdd sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ copy of XMVI, 65 uA
XMNX flat flat vss vss sg13_hv_nmos w=13u l=1u ng=1 as=4.42p ad=4.42p ps=26.7u pd=26.7u $ density of XMNB
XMNP pbias flat vss vss sg13_hv_nmos w=11u l=1u ng=2 as=3.74p ad=2.09p ps=23.4u pd=11.8u $ 55 uA, sets XMS
XMPB pbias pbias vdd vdd sg13_hv_pmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ density of XMS
XMNC pcascode flat vss vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u $ 40 uA flat
XMPC pcascode pcascode vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ narrow, fold sources keep 0.5 V
XCPB pbias vdd cap_cmim w=25u l=25u $ 0.9 pF

XMVT vi_tail iif vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 20 uA
XMA vi_gate vref_filtered vi_tail vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ wide, tail headroom at vref
XMB vi_mirror sense vi_tail vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ matches XMA
XMPA vi_gate vi_mirror vdd vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ density of XMVI
XMPM vi_mirror vi_mirror vdd vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ density of XMVI
XMVI sense vi_gate vdd vdd sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ 65 uA
XRS1 sense sense2 vss rppd w=1u l=19.2u $ 5 kohm unit
XRS2 sense2 sense3 vss rppd w=1u l=19.2u $ 5 kohm unit
XRS3 sense3 sense4 vss rppd w=1u l=19.2u $ 5 kohm unit
XRS4 sense4 vss vss rppd w=1u l=19.2u $ 5 kohm unit
XRL vi_gate vi_zero vss rppd w=1u l=19.2u $ 5 kohm, near 1/gm of XMVI
XCL vi_zero sense cap_cmim w=26u l=26u $ 1 pF, loop near 14 MHz

* VREF FILTER
XRF vref vref_filtered vss rppd w=0.5u l=190u $ 100 kohm, gate load only
XCF1 vref_filtered vss cap_cmim w=64u l=50u $ 9.6 pF in two halves, as one MIM may not exceed 5625 um2
XCF2 vref_filtered vss cap_cmim w=64u l=50u

* LEVEL SHIFTS
* Pair 2 cannot take if_out itself: its gates would sit below an NMOS's threshold at the bottom
* of the swing. Matched PMOS followers, each in its own well, lift if_out and vref alike; both
* run from one quiet bias, so that what reaches it moves the two lifts together.
XMNS pshift iif vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 20 uA
XMPS pshift pshift vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u $ density of XMSO and XMSR
XCPS pshift vdd cap_cmim w=25u l=25u $ 0.9 pF decoupling
XMSO shift_out pshift vdd vdd sg13_hv_pmos w=48u l=2u ng=4 as=12.2p ad=9.12p ps=73.4u pd=49.6u $ 0.12 mA, long and wide for room at 3.0 V
XMFO vss out shift_out shift_out sg13_hv_pmos w=60u l=1u ng=6 as=15.3p ad=12.2p ps=90.6u pd=62.4u $ body on its source, lift about 1 V
XMSR shift_ref pshift vdd vdd sg13_hv_pmos w=48u l=2u ng=4 as=12.2p ad=9.12p ps=73.4u pd=49.6u $ matches XMSO
XMFR vss vref_filtered shift_ref shift_ref sg13_hv_pmos w=60u l=1u ng=6 as=15.3p ad=12.2p ps=90.6u pd=62.4u $ matches XMFO

* TAILS
XMT1A tail1a iif vss vss sg13_hv_nmos w=90u l=1u ng=9 as=19.6p ad=17.1p ps=110u pd=93.6u $ 0.45 mA PTAT, so the pairs' gm holds over temperature
XMT1B tail1b iif vss vss sg13_hv_nmos w=90u l=1u ng=9 as=19.6p ad=17.1p ps=110u pd=93.6u $ matches XMT1A
XMT2A tail2a iif vss vss sg13_hv_nmos w=90u l=1u ng=9 as=19.6p ad=17.1p ps=110u pd=93.6u $ matches XMT1A
XMT2B tail2b iif vss vss sg13_hv_nmos w=90u l=1u ng=9 as=19.6p ad=17.1p ps=110u pd=93.6u $ matches XMT1A

* PAIRS
* The loop sets pair 2's input equal to pair 1's, so the two pairs' curvature cancels; the
* degeneration keeps both invertible over the whole swing.
XM1A fold_drive inp tail1a vss sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u $ about 3.5 mS, short for a small gate load
XM1B fold_mirror inn tail1b vss sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u $ matches XM1A
XR1 tail1a tail1b vss rppd w=2u l=11.5u $ 1.5 kohm
XM2A fold_mirror shift_out tail2a vss sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u $ matches XM1A
XM2B fold_drive shift_ref tail2b vss sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u $ matches XM1A
XR2 tail2a tail2b vss rppd w=2u l=11.5u $ matches XR1

* FOLDED CASCODE
XMF1 fold_mirror pfold vdd vdd sg13_hv_pmos w=108u l=1u ng=12 as=23.6p ad=20.5p ps=134u pd=115u $ 1.08 mA, high Vov for noise
XMF2 fold_drive pfold vdd vdd sg13_hv_pmos w=108u l=1u ng=12 as=23.6p ad=20.5p ps=134u pd=115u $ matches XMF1
XMC1 mirror pcascode fold_mirror vdd sg13_hv_pmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u $ 0.2 mA, wide so the fold sources keep their room
XMC2 drive pcascode fold_drive vdd sg13_hv_pmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u $ matches XMC1
XMD mirror mirror vss vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u $ long for offset
XMX drive mirror vss vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u $ matches XMD

* OUTPUT STAGE
XMO out drive vss vss sg13_hv_nmos w=200u l=0.45u ng=10 as=43.5p ad=38p ps=243u pd=208u $ 2.7 mA, output pole above the crossing
XMS out pbias vdd vdd sg13_hv_pmos w=600u l=0.45u ng=40 as=118p ad=114p ps=640u pd=615u $ 60x XMPB, 3.6 mA flat
XRZ drive zero vss rppd w=1u l=3u $ 0.75 kohm, zero placed for margin at ss, -40 C
XCC zero out cap_cmim w=15u l=15u $ 0.35 pF

.ends if_amp
