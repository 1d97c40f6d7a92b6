.subckt bias vdd vss vcb vqb vlob ilo iinj iif irail vref

* PTAT CORE
* 10 uA a branch at 27 C
* The kit draws one area factor per npn13G2 instance whatever its Nx, so a larger Nx leaves
* the Vbe mismatch unchanged. The unit and the eight are therefore made of separate Nx=1
* instances, 8 and 64, which cuts the delta-Vbe spread by sqrt(8).
XQcore1a core_base core_base vss vss npn13G2 Nx=1 $ unit, one of 8 parts
XQcore1b core_base core_base vss vss npn13G2 Nx=1 $ unit, one of 8 parts
XQcore1c core_base core_base vss vss npn13G2 Nx=1 $ unit, one of 8 parts
XQcore1d core_base core_base vss vss npn13G2 Nx=1 $ unit, one of 8 parts
XQcore1e core_base core_base vss vss npn13G2 Nx=1 $ unit, one of 8 parts
XQcore1f core_base core_base vss vss npn13G2 Nx=1 $ unit, one of 8 parts
XQcore1g core_base core_base vss vss npn13G2 Nx=1 $ unit, one of 8 parts
XQcore1h core_base core_base vss vss npn13G2 Nx=1 $ unit, one of 8 parts
XQcore2a1 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2a2 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2a3 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2a4 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2a5 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2a6 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2a7 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2a8 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2b1 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2b2 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2b3 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2b4 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2b5 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2b6 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2b7 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2b8 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2c1 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2c2 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2c3 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2c4 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2c5 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2c6 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2c7 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2c8 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2d1 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2d2 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2d3 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2d4 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2d5 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2d6 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2d7 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2d8 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2e1 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2e2 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2e3 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2e4 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2e5 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2e6 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2e7 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2e8 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2f1 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2f2 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2f3 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2f4 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2f5 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2f6 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2f7 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2f8 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2g1 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2g2 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2g3 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2g4 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2g5 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2g6 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2g7 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2g8 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2h1 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2h2 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2h3 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2h4 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2h5 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2h6 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2h7 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XQcore2h8 core_collector core_base core_emitter vss npn13G2 Nx=1 $ ratio side, one of 64 parts
XRptat core_emitter vss vss rppd w=1u l=21.1u $ VT ln8 / 10 uA
XNcore2 ptat_cascode npn_cascode core_collector vss sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ holds the 8x collectors near Vbe
* XPcore1 and XPcore2 are each drawn as two halves on either side of the mirror row's centre.
XPcore1a core_drain1 ptat_gate vdd vdd sg13_hv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ unit PMOS, 10 uA, first half
XPcore1b core_drain1 ptat_gate vdd vdd sg13_hv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ second half
XPcore1c core_base ptat_cascode core_drain1 vdd sg13_hv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ unit cascode
XPcore2a core_drain2 ptat_gate vdd vdd sg13_hv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ unit PMOS, 10 uA, first half
XPcore2b core_drain2 ptat_gate vdd vdd sg13_hv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ second half
XPcore2c ptat_gate ptat_cascode core_drain2 vdd sg13_hv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ unit cascode
* The 0.4 V across this resistor biases every PMOS cascode and sets the drain margin of the mirrors.
XRcascode ptat_gate ptat_cascode vss rppd w=0.5u l=77u $ 40 kohm at 10 uA
XCptat ptat_gate vdd cap_cmim w=10u l=10u $ gates follow supply steps

* START-UP
XPweak kick vss vdd vdd sg13_hv_pmos w=0.45u l=60u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ weak pull-up, below 1 uA
XNkill kick nmos_gate vss vss sg13_hv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ unit NMOS, outruns the pull-up
XNstart ptat_gate kick vss vss sg13_hv_nmos w=0.45u l=2u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ small, limits the kick current

* NPN CASCODE STACK
XPstack stack_drain ptat_gate vdd vdd sg13_hv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ unit PMOS
XPstackc npn_cascode ptat_cascode stack_drain vdd sg13_hv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ unit cascode
XNstack npn_cascode npn_cascode stack_gate vss sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ copies the npn cascodes
XRstack stack_gate stack_base vss rppd w=0.5u l=48u $ 0.25 V reverse on the collectors
XQstack stack_base stack_base vss vss npn13G2 Nx=1 $ Vbe reference

* CTAT CURRENT
* Vbe over rppd, held by a local loop
XPctat ctat_drain ptat_gate vdd vdd sg13_hv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ unit PMOS
XPctatc ctat_follow ptat_cascode ctat_drain vdd sg13_hv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ unit cascode
XNctatc ctat_follow npn_cascode ctat_collector vss sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ keeps the npn Vce low
XQctat ctat_collector ctat_base vss vss npn13G2 Nx=1 $ unit emitter
XNfollow ctat_gate ctat_follow ctat_base vss sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ drives the resistor
XRctat ctat_base vss vss rppd w=1u l=241.9u $ Vbe / 11.5 uA, sets the tempco of the flat current
XCctat ctat_follow vss cap_cmim w=20u l=20u $ dominant pole of the loop
XPctatref ctat_drainref ctat_gate vdd vdd sg13_hv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u $ two CTAT units, low density for drain margin
XPctatrefc ctat_gate ptat_cascode ctat_drainref vdd sg13_hv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u $ cascode

* NMOS MIRROR REFERENCE
XPnref nref_drain ptat_gate vdd vdd sg13_hv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ unit PMOS
XPnrefc nmos_gate ptat_cascode nref_drain vdd sg13_hv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ unit cascode
XNref nmos_gate nmos_gate vss vss sg13_hv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ unit NMOS, 10 uA

* VREF
* One PTAT unit and four CTAT units give a flat 33 uA.
XPrefp ref_drain ptat_gate vdd vdd sg13_hv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ PTAT unit
XPrefc ref_drain ctat_gate vdd vdd sg13_hv_pmos w=32u l=2u ng=16 as=6.68p ad=6.08p ps=42.7u pd=38.1u $ four CTAT units
XPrefk vref ptat_cascode ref_drain vdd sg13_hv_pmos w=32u l=1u ng=16 as=6.68p ad=6.08p ps=42.7u pd=38.1u $ cascode, supply rejection
XRref vref vss vss rppd w=1u l=151.2u $ 1.30 V at 33 uA

* VCB REPLICA
XPcb cb_drain ptat_gate vdd vdd sg13_hv_pmos w=120u l=2u ng=60 as=23.4p ad=22.8p ps=147.4u pd=142.8u $ 15 units, 150 uA
XPcbc vcb ptat_cascode cb_drain vdd sg13_hv_pmos w=120u l=1u ng=60 as=23.4p ad=22.8p ps=147.4u pd=142.8u $ cascode
XQcb5 vcb vcb cb_emitter vss npn13G2 Nx=1 $ Q5 at a quarter
* replica R1, four in series
XRcb1a cb_emitter cb_r1a vss rsil w=2u l=12.4u $ R1 copy
XRcb1b cb_r1a cb_r1b vss rsil w=2u l=12.4u $ R1 copy
XRcb1c cb_r1b cb_r1c vss rsil w=2u l=12.4u $ R1 copy
XRcb1d cb_r1c cb_x vss rsil w=2u l=12.4u $ R1 copy
* replica R2, four in series
XRcb2a cb_x cb_r2a vss rsil w=2u l=3.55u $ R2 copy
XRcb2b cb_r2a cb_r2b vss rsil w=2u l=3.55u $ R2 copy
XRcb2c cb_r2b cb_r2c vss rsil w=2u l=3.55u $ R2 copy
XRcb2d cb_r2c cb_diode vss rsil w=2u l=3.55u $ R2 copy
XQcb6 cb_diode cb_diode cb_low vss npn13G2 Nx=1 $ Q6 at a quarter
* replica Re, four in series
XRcbea cb_low cb_rea vss rsil w=2u l=7.4u $ Re copy
XRcbeb cb_rea cb_reb vss rsil w=2u l=7.4u $ Re copy
XRcbec cb_reb cb_rec vss rsil w=2u l=7.4u $ Re copy
XRcbed cb_rec vss vss rsil w=2u l=7.4u $ Re copy

* VQB
* Two diodes at about 90 uA under 0.40 V of flat drop, then a PMOS follower.
* Each follower PMOS and its replica sit in their own n-well with the bulk on the source, so body effect cancels.
XPqbp qb_drain ptat_gate vdd vdd sg13_hv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ half PTAT unit
XPqbc qb_drain ctat_gate vdd vdd sg13_hv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u $ two CTAT units
XPqbr qb_drain ptat_gate vdd vdd sg13_hv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ PTAT unit for the replica follower
XPqbk qb_replica ptat_cascode qb_drain vdd sg13_hv_pmos w=24u l=1u ng=12 as=5.16p ad=4.56p ps=33.2u pd=28.6u $ cascode
XRqb qb_replica qb_mid vss rppd w=1u l=92.5u $ 0.40 V at 16.6 uA
XPqbd qb_diode_drain ptat_gate vdd vdd sg13_hv_pmos w=60u l=2u ng=30 as=12p ad=11.4p ps=76u pd=71.4u $ 7.5 PTAT units
XPqbdc qb_mid ptat_cascode qb_diode_drain vdd sg13_hv_pmos w=60u l=1u ng=30 as=12p ad=11.4p ps=76u pd=71.4u $ cascode
XQqbquad qb_mid qb_mid qb_low vss npn13G2 Nx=1 $ quad replica
XQqbq7 qb_low qb_low vss vss npn13G2 Nx=1 $ Q7 replica
XPqbrep qb_follow qb_follow qb_replica qb_replica sg13_hv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u $ follower replica, 10 uA
XNqbrep qb_follow nmos_gate vss vss sg13_hv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ unit NMOS sink
XPqbout vss qb_follow vqb vqb sg13_hv_pmos w=64u l=1u ng=16 as=13.4p ad=12.2p ps=78.7u pd=70.1u $ four replicas, 40 uA
XPqbpull vqb ptat_gate vdd vdd sg13_hv_pmos w=34u l=2u ng=17 as=6.76p ad=6.76p ps=42.8u pd=42.8u $ 4.25 PTAT units, 2.5 uA for the bases

* VLOB
* A diode at 66 uA under 1.20 V of flat drop, then a PMOS follower.
XPlbp lb_drain ptat_gate vdd vdd sg13_hv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u $ two PTAT units
XPlbc lb_drain ctat_gate vdd vdd sg13_hv_pmos w=64u l=2u ng=32 as=12.8p ad=12.2p ps=80.8u pd=76.2u $ eight CTAT units
XPlbr lb_drain ptat_gate vdd vdd sg13_hv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ PTAT unit for the replica follower
XPlbk lb_replica ptat_cascode lb_drain vdd sg13_hv_pmos w=68u l=1u ng=34 as=13.5p ad=12.9p ps=85.5u pd=80.9u $ cascode
XRlb lb_replica lb_diode vss rppd w=1u l=70.8u $ 1.20 V at 66 uA
XQlb lb_diode lb_diode vss vss npn13G2 Nx=1 $ LO buffer Vbe
XPlbrep lb_follow lb_follow lb_replica lb_replica sg13_hv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u $ follower replica, 10 uA
XNlbrep lb_follow nmos_gate vss vss sg13_hv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ unit NMOS sink
XPlbout vss lb_follow vlob vlob sg13_hv_pmos w=64u l=1u ng=16 as=13.4p ad=12.2p ps=78.7u pd=70.1u $ four replicas, 40 uA
XPlbpull vlob ptat_gate vdd vdd sg13_hv_pmos w=36u l=2u ng=18 as=7.44p ad=6.84p ps=47.4u pd=42.8u $ 4.5 PTAT units, 5 uA for the bases

* CURRENT OUTPUTS
XPlo lo_drain ptat_gate vdd vdd sg13_hv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u $ two units, 20 uA
XPloc ilo ptat_cascode lo_drain vdd sg13_hv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u $ cascode
XPif if_drain ptat_gate vdd vdd sg13_hv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u $ two units, 20 uA
XPifc iif ptat_cascode if_drain vdd sg13_hv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u $ cascode
XPrail rail_drain ptat_gate vdd vdd sg13_hv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ unit, 10 uA
XPrailc irail ptat_cascode rail_drain vdd sg13_hv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ cascode
XNinj inj_drain nmos_gate vss vss sg13_hv_nmos w=5u l=2u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ 1.25 units, 12.5 uA
XNinjc iinj npn_cascode inj_drain vss sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ cascode

.ends bias
