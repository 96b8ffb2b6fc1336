.subckt aux_amp inp inn out vdd33 vss

* BIAS CORE
* Constant-gm loop, so the pair's gm and the flat gain Gm*Rz both follow the rppd corner.
XMcore_n1 vbn vbn vss vss sg13_hv_nmos w=20u l=1u ng=2 ; about 53 uA at tt
XMcore_n2 vbp vbn core_src vss sg13_hv_nmos w=80u l=1u ng=8 ; K = 4
XRcore core_src vss vss rppd w=2u l=16.6u ; 2.16 kOhm sets gm of the reference to 1/R
XMcore_p1 vbp vbp vdd33 vdd33 sg13_hv_pmos w=40u l=1u ng=4 ; 1.3 uA/um, gm/ID 7
XMcore_p2 vbn vbp vdd33 vdd33 sg13_hv_pmos w=40u l=1u ng=4

* START-UP
* The sense node is pulled up by a weak long device and pulled down once vbn rises.
XMsu_pull sense vss vdd33 vdd33 sg13_hv_pmos w=1u l=20u ng=1 ; about 1 uA
XMsu_sense sense vbn vss vss sg13_hv_nmos w=10u l=1u ng=1
XMsu_inject vbp sense vss vss sg13_hv_nmos w=2u l=1u ng=1

* CASCODE GATES
XMcn_src vbnc vbp vdd33 vdd33 sg13_hv_pmos w=20u l=1u ng=2 ; 25 uA
XRcn vbnc cn_mid vss rppd w=1u l=69u ; 18 kOhm, 0.45 V above one Vgs
XMcn_diode cn_mid cn_mid vss vss sg13_hv_nmos w=12.5u l=0.6u ng=1 ; cascode density, 2 uA/um
XMcp_snk vbpc vbn vss vss sg13_hv_nmos w=10u l=1u ng=1 ; 25 uA
XRcp vdd33 cp_mid vss rppd w=1u l=61.5u ; 16 kOhm, 0.4 V of headroom for the sources
XMcp_diode vbpc vbpc cp_mid vdd33 sg13_hv_pmos w=50u l=0.6u ng=5 ; cascode density, 0.5 uA/um

* INPUT PAIR
XMtail tail vbn vss vss sg13_hv_nmos w=700u l=1u ng=70 ; 35 times the core, 1.87 mA at tt
XMin_p fold_p inp tail vss sg13_hv_nmos w=1400u l=0.45u ng=70 ; gm/ID 19.5, 18 mS at tt, noise sets the width
XMin_n fold_n inn tail vss sg13_hv_nmos w=1400u l=0.45u ng=70

* FOLDED CASCODE
XMsrc_p fold_p vbp vdd33 vdd33 sg13_hv_pmos w=1020u l=1u ng=102 ; 25.5 times the core, gm/ID 7 to keep its noise low
XMsrc_n fold_n vbp vdd33 vdd33 sg13_hv_pmos w=1020u l=1u ng=102
XMcas_p diode vbpc fold_p vdd33 sg13_hv_pmos w=800u l=0.6u ng=80 ; 0.42 mA at tt
XMcas_n out vbpc fold_n vdd33 sg13_hv_pmos w=800u l=0.6u ng=80
XMncas_p diode vbnc sink_p vss sg13_hv_nmos w=200u l=0.6u ng=10
XMncas_n out vbnc sink_n vss sg13_hv_nmos w=200u l=0.6u ng=10
XMsink_p sink_p diode vss vss sg13_hv_nmos w=80u l=1u ng=8 ; 5 uA/um, low gm for noise
XMsink_n sink_n diode vss vss sg13_hv_nmos w=80u l=1u ng=8

* LEAD NETWORK
XRz out lead vss rppd w=2u l=6u ; 0.78 kOhm, flat gain Gm*Rz near 13
XCc1 lead vss cap_cmim w=90u l=90u
XCc2 lead vss cap_cmim w=90u l=90u
XCc3 lead vss cap_cmim w=90u l=90u
XCc4 lead vss cap_cmim w=90u l=90u

.ends aux_amp
