.subckt comparator_t inp inn out ib vdd12 vss

* BIAS
XMbias ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1 ; 5 uA/um, gm/ID 10
XMtail tail ib vss vss sg13_lv_nmos w=28u l=1u ng=4 ; 14x the diode, 140 uA
XMtail2 tail2 ib vss vss sg13_lv_nmos w=8u l=1u ng=2 ; 4x the diode, 40 uA for the gain stage
XMhyst hyst ib vss vss sg13_lv_nmos w=0.3u l=2.5u ng=1 ; about 0.8 uA, which over the pair gm gives 1.4 mV of hysteresis

* PREAMPLIFIER
XM1 d1 inp tail vss sg13_lv_nmos w=40u l=1u ng=8 ; 1.75 uA/um, gm/ID 15, WL=40 um2 for 0.87 mV pair sigma
XM2 d2 inn tail vss sg13_lv_nmos w=40u l=1u ng=8 ; matched to XM1
XR1 vdd12 d1 vss rppd w=2u l=12.825u b=1 ; folded once, same leff as 28 um; 3.6 kOhm drops 0.25 V at 70 uA, so the pair stays saturated up to 0.9 V in at 1.08 V
XR2 vdd12 d2 vss rppd w=2u l=12.825u b=1 ; matched to XR1, folded the same way

* HYSTERESIS
* The output steers the small current to the side that holds the present decision.
XMh1 d1 o3 hyst vss sg13_lv_nmos w=1u l=0.13u ng=1 ; minimum switch, the current is set by XMhyst
XMh2 d2 o4 hyst vss sg13_lv_nmos w=1u l=0.13u ng=1

* GAIN STAGE
XM5 n5 d1 tail2 vss sg13_lv_nmos w=8u l=1u ng=2 ; 2.5 uA/um, gm/ID 13, WL=8 um2 because only the preamplifier gain divides its mismatch
XM6 o2 d2 tail2 vss sg13_lv_nmos w=8u l=1u ng=2 ; matched to XM5
XMp5 n5 n5 vdd12 vdd12 sg13_lv_pmos w=16u l=1u ng=2 ; mirror diode at 1.25 uA/um, low Vsg keeps XM5 out of triode
XMp6 o2 n5 vdd12 vdd12 sg13_lv_pmos w=16u l=1u ng=2 ; matched to XMp5

* BUFFER
XMbp1 o3 o2 vdd12 vdd12 sg13_lv_pmos w=3u l=0.13u ng=1 ; trip set near n5, so both mirror devices see equal Vds at the decision
XMbn1 o3 o2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMbp2 o4 o3 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 ; plain inverters from here restore the edges
XMbn2 o4 o3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMbp3 out o4 vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u ng=1 ; drives the TDC's inv_1
XMbn3 out o4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends comparator_t
