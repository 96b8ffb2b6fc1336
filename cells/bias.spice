.subckt bias ibias_hv ibias_lv vbp vbpc vac ib_mirhv ib_tt ib_te ib_ct ib_ce ib_rs ib_pd vdd33 vdd12 vss

* HV REFERENCE
* Stacked diodes give the sinks a cascode, because the vbp sink sits 1.8 V above the reference.
XMref_hv_cas ibias_hv ibias_hv ref_hv vss sg13_hv_nmos w=20u l=1u ng=2 ; same as XMref_hv, the top of the stack is the sink cascode gate
XMref_hv ref_hv ref_hv vss vss sg13_hv_nmos w=20u l=1u ng=2 ; 20 uA at 1 uA/um
* The reference input carries only gate capacitance, and a fast edge on vdd33 during a large event
* left the simulator unable to settle it; 1 pF holds it and filters the bench current's noise.
XCref_hv ibias_hv vss cap_cmim w=26u l=26u ; 1 pF
XMsnk_bp bp_sink ref_hv vss vss sg13_hv_nmos w=24u l=1u ng=2 ; 24 uA for vbp
XMsnk_bp_cas vbp ibias_hv bp_sink vss sg13_hv_nmos w=24u l=1u ng=2 ; same size as its sink, so the sink sees the reference Vds
XMsnk_bpc bpc_sink ref_hv vss vss sg13_hv_nmos w=6u l=1u ng=1 ; 6 uA for vbpc
XMsnk_bpc_cas vbpc ibias_hv bpc_sink vss sg13_hv_nmos w=6u l=1u ng=1

* SOURCE GATE LINES
* Wide-swing diode: vbp is taken from the cascode drain, so the unit replicas carry the rgc sources' Vds.
XMbp_src bp_mid vbp bp_deg vdd33 sg13_hv_pmos w=80u l=1u ng=8 ; one rgc unit, 24 uA
XRbp_deg vdd33 bp_deg vss rppd w=1u l=16u ; 4.2 kOhm, as the unit in rgc
XMbp_cas vbp vbpc bp_mid vdd33 sg13_hv_pmos w=80u l=0.6u ng=8 ; one rgc cascode unit, 0.3 uA/um
XRbpc vdd33 bpc_mid vss rppd w=0.5u l=21.83u b=3 ; 46.5 kOhm, 0.28 V across the unit sources and their resistors; folded in four, same leff as 89.5 um
XMbpc_diode vbpc vbpc bpc_mid vdd33 sg13_hv_pmos w=20u l=0.6u ng=2 ; cascode density, 0.3 uA/um

* MIRROR HV BIAS
XMmhv_src mhv_mid vbp mhv_deg vdd33 sg13_hv_pmos w=33.3u l=1u ng=3 ; 10 uA
XRmhv_deg vdd33 mhv_deg vss rppd w=0.5u l=19.2u ; 10 kOhm
XMmhv_cas ib_mirhv vbpc mhv_mid vdd33 sg13_hv_pmos w=33.3u l=0.6u ng=3 ; rgc cascode density

* VAC FOLLOWER
* A PMOS follower, because vac must sink the energy node's DC current through Rdc.
XMvac_ref_src vref_mid vbp vref_deg vdd33 sg13_hv_pmos w=40u l=1u ng=4 ; 12 uA
XRvac_ref_deg vdd33 vref_deg vss rppd w=0.5u l=16u ; 8.3 kOhm
XMvac_ref_cas vac_ref vbpc vref_mid vdd33 sg13_hv_pmos w=40u l=0.6u ng=4
XMvac_replica vac_gate vac_gate vac_ref vac_ref sg13_hv_pmos w=20u l=1u ng=2 ; replica of the follower at 0.6 uA/um
XRvac vac_gate vss vss rppd w=0.5u l=19.365u b=7 ; 83 kOhm, folded in eight, same leff as 160 um
XMvac_pull_src vpull_mid vbp vpull_deg vdd33 sg13_hv_pmos w=50u l=1u ng=5 ; 15 uA
XRvac_pull_deg vdd33 vpull_deg vss rppd w=0.5u l=12.8u ; 6.7 kOhm
XMvac_pull_cas vac vbpc vpull_mid vdd33 sg13_hv_pmos w=50u l=0.6u ng=5
XMvac_follow vss vac_gate vac vac sg13_hv_pmos w=25u l=1u ng=5 ; replica density
XCvac vac vss cap_cmim w=40u l=40u ; 2.4 pF on vac
XCvac_gate vac_gate vss cap_cmim w=20u l=20u ; 0.6 pF, filters the replica gate

* LV CURRENTS
* Every device of the chain is degenerated, because the restorer and the pedestal take their
* currents from it and feed the timing input.
XMref_lv ibias_lv ibias_lv ref_lv_deg vss sg13_lv_nmos w=8u l=4u ng=2 ; long for gds
XCref_lv ibias_lv vss cap_cmim w=26u l=26u ; 1 pF, as on the HV reference
XRref_lv ref_lv_deg vss vss rppd w=0.5u l=19.2u ; 10 kOhm, 0.1 V
XMsnk_lv vbp_lv ibias_lv snk_lv_deg vss sg13_lv_nmos w=8u l=4u ng=2 ; 10 uA, 1:1 with XMref_lv
XRsnk_lv snk_lv_deg vss vss rppd w=0.5u l=19.2u
XMdiode_lv vbp_lv vbp_lv diode_lv_deg vdd12 sg13_lv_pmos w=20u l=2u ng=2 ; gm/ID 13, vdsat 0.15 V
XRdiode_lv vdd12 diode_lv_deg vss rppd w=0.5u l=14.4u ; 7.5 kOhm, 75 mV keeps the copies within vdd12 - 0.25 V
XMib_tt ib_tt vbp_lv ib_tt_deg vdd12 sg13_lv_pmos w=20u l=2u ng=2 ; 10 uA, 1:1 with XMdiode_lv, as each copy below
XRib_tt vdd12 ib_tt_deg vss rppd w=0.5u l=14.4u
XMib_te ib_te vbp_lv ib_te_deg vdd12 sg13_lv_pmos w=20u l=2u ng=2
XRib_te vdd12 ib_te_deg vss rppd w=0.5u l=14.4u
XMib_ct ib_ct vbp_lv ib_ct_deg vdd12 sg13_lv_pmos w=20u l=2u ng=2
XRib_ct vdd12 ib_ct_deg vss rppd w=0.5u l=14.4u
XMib_ce ib_ce vbp_lv ib_ce_deg vdd12 sg13_lv_pmos w=20u l=2u ng=2
XRib_ce vdd12 ib_ce_deg vss rppd w=0.5u l=14.4u
XMib_rs ib_rs vbp_lv ib_rs_deg vdd12 sg13_lv_pmos w=20u l=2u ng=2
XRib_rs vdd12 ib_rs_deg vss rppd w=0.5u l=14.4u
XMib_pd ib_pd vbp_lv ib_pd_deg vdd12 sg13_lv_pmos w=20u l=2u ng=2
XRib_pd vdd12 ib_pd_deg vss rppd w=0.5u l=14.4u

.ends bias
