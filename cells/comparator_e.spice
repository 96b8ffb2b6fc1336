.subckt comparator_e inp inn out ib vdd12 vss

* BIAS
XMbias ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1 ; 5 uA/um, gm/ID 10
XMsink pb ib vss vss sg13_lv_nmos w=2u l=1u ng=1 ; 10 uA into the PMOS reference
XMpref pb pb vdd12 vdd12 sg13_lv_pmos w=2u l=1u ng=1 ; 5 uA/um, gm/ID 6.2
XMtail tail pb vdd12 vdd12 sg13_lv_pmos w=20u l=1u ng=4 ; 10x the reference, 100 uA
XMhyst hyst pb vdd12 vdd12 sg13_lv_pmos w=0.3u l=5u ng=1 ; about 0.5 uA, which over the pair gm gives 1.6 mV of hysteresis

* PREAMPLIFIER
XM1 d1 inp tail vdd12 sg13_lv_pmos w=64u l=1u ng=16 ; 0.8 uA/um, gm/ID 12.2, WL=64 um2 for 0.39 mV pair sigma
XM2 d2 inn tail vdd12 sg13_lv_pmos w=64u l=1u ng=16 ; matched to XM1
XMd1 d1 d1 vss vss sg13_lv_nmos w=4u l=2u ng=1 ; diode load, gm/ID 6 at 33 uA, long L to cut its share of the offset
XMd2 d2 d2 vss vss sg13_lv_nmos w=4u l=2u ng=1 ; matched to XMd1
XMx1 d1 d2 vss vss sg13_lv_nmos w=2u l=2u ng=1 ; cross-coupled at half the diode, gain 4 without latching
XMx2 d2 d1 vss vss sg13_lv_nmos w=2u l=2u ng=1 ; matched to XMx1

* HYSTERESIS
* The output steers the small current to the side that holds the present decision.
XMh1 d1 o3 hyst vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum switch, the current is set by XMhyst
XMh2 d2 o4 hyst vdd12 sg13_lv_pmos w=1u l=0.13u ng=1

* GAIN STAGE
XM7 n7 d1 vss vss sg13_lv_nmos w=4u l=2u ng=1 ; copy of the diode current, WL=8 um2 because only the preamplifier gain divides its mismatch
XM8 o2 d2 vss vss sg13_lv_nmos w=4u l=2u ng=1 ; matched to XM7
XMp7 n7 n7 vdd12 vdd12 sg13_lv_pmos w=8u l=1u ng=2 ; mirror diode at 4 uA/um, gm/ID 6, L=1u for matching
XMp8 o2 n7 vdd12 vdd12 sg13_lv_pmos w=8u l=1u ng=2 ; matched to XMp7

* BUFFER
XMbp1 o3 o2 vdd12 vdd12 sg13_lv_pmos w=0.5u l=0.13u ng=1 ; trip set near n7, so both mirrors see equal Vds at the decision
XMbn1 o3 o2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMbp2 o4 o3 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 ; plain inverters from here restore the edges
XMbn2 o4 o3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMbp3 out o4 vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u ng=1 ; drives the TDC's inv_1
XMbn3 out o4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends comparator_e
