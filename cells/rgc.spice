.subckt rgc in gate drain isub ie vbp vbpc vdd33 vss

* COMMON-GATE INPUT
XM1 drain gate in in sg13_hv_pmos w=1200u l=0.4u ng=60 ; gm/ID 13 at 600 uA, narrow so its gate load keeps the aux output pole high

* INPUT BIAS IB
* The sources of IB, Isub and IB/25 drop 0.1 V on rppd, which cuts their noise current by about
* 2.4. That leaves the source device 35 mV to 65 mV above Vdsat over the corners, so the stack
* has no room for more.
XMib_src ib_mid vbp ib_deg vdd33 sg13_hv_pmos w=2000u l=1u ng=200 ; 25 units, gm/ID 11.7 at 0.3 uA/um
* The degeneration is 25 rppd units of 0.8u x 12.8u in parallel, as drawn in the common-centroid
* array, each with its own mismatch draw. The models give the 25 units 167 Ohm, 1.4% below one
* 20u x 12.8u bar, and exactly 1/25 of the IB/25 resistor.
XRib_deg1 vdd33 ib_deg vss rppd w=0.8u l=12.8u ; 166 Ohm, gm*R = 1.1
XRib_deg2 vdd33 ib_deg vss rppd w=0.8u l=12.8u
XRib_deg3 vdd33 ib_deg vss rppd w=0.8u l=12.8u
XRib_deg4 vdd33 ib_deg vss rppd w=0.8u l=12.8u
XRib_deg5 vdd33 ib_deg vss rppd w=0.8u l=12.8u
XRib_deg6 vdd33 ib_deg vss rppd w=0.8u l=12.8u
XRib_deg7 vdd33 ib_deg vss rppd w=0.8u l=12.8u
XRib_deg8 vdd33 ib_deg vss rppd w=0.8u l=12.8u
XRib_deg9 vdd33 ib_deg vss rppd w=0.8u l=12.8u
XRib_deg10 vdd33 ib_deg vss rppd w=0.8u l=12.8u
XRib_deg11 vdd33 ib_deg vss rppd w=0.8u l=12.8u
XRib_deg12 vdd33 ib_deg vss rppd w=0.8u l=12.8u
XRib_deg13 vdd33 ib_deg vss rppd w=0.8u l=12.8u
XRib_deg14 vdd33 ib_deg vss rppd w=0.8u l=12.8u
XRib_deg15 vdd33 ib_deg vss rppd w=0.8u l=12.8u
XRib_deg16 vdd33 ib_deg vss rppd w=0.8u l=12.8u
XRib_deg17 vdd33 ib_deg vss rppd w=0.8u l=12.8u
XRib_deg18 vdd33 ib_deg vss rppd w=0.8u l=12.8u
XRib_deg19 vdd33 ib_deg vss rppd w=0.8u l=12.8u
XRib_deg20 vdd33 ib_deg vss rppd w=0.8u l=12.8u
XRib_deg21 vdd33 ib_deg vss rppd w=0.8u l=12.8u
XRib_deg22 vdd33 ib_deg vss rppd w=0.8u l=12.8u
XRib_deg23 vdd33 ib_deg vss rppd w=0.8u l=12.8u
XRib_deg24 vdd33 ib_deg vss rppd w=0.8u l=12.8u
XRib_deg25 vdd33 ib_deg vss rppd w=0.8u l=12.8u
XMib_cas in vbpc ib_mid vdd33 sg13_hv_pmos w=2000u l=0.6u ng=200 ; gm/ID 13.5, vdsat 0.13 V

* TIMING SUBTRACTION ISUB
XMsub_src sub_mid vbp sub_deg vdd33 sg13_hv_pmos w=2000u l=1u ng=200
XRsub_deg1 vdd33 sub_deg vss rppd w=0.8u l=12.8u
XRsub_deg2 vdd33 sub_deg vss rppd w=0.8u l=12.8u
XRsub_deg3 vdd33 sub_deg vss rppd w=0.8u l=12.8u
XRsub_deg4 vdd33 sub_deg vss rppd w=0.8u l=12.8u
XRsub_deg5 vdd33 sub_deg vss rppd w=0.8u l=12.8u
XRsub_deg6 vdd33 sub_deg vss rppd w=0.8u l=12.8u
XRsub_deg7 vdd33 sub_deg vss rppd w=0.8u l=12.8u
XRsub_deg8 vdd33 sub_deg vss rppd w=0.8u l=12.8u
XRsub_deg9 vdd33 sub_deg vss rppd w=0.8u l=12.8u
XRsub_deg10 vdd33 sub_deg vss rppd w=0.8u l=12.8u
XRsub_deg11 vdd33 sub_deg vss rppd w=0.8u l=12.8u
XRsub_deg12 vdd33 sub_deg vss rppd w=0.8u l=12.8u
XRsub_deg13 vdd33 sub_deg vss rppd w=0.8u l=12.8u
XRsub_deg14 vdd33 sub_deg vss rppd w=0.8u l=12.8u
XRsub_deg15 vdd33 sub_deg vss rppd w=0.8u l=12.8u
XRsub_deg16 vdd33 sub_deg vss rppd w=0.8u l=12.8u
XRsub_deg17 vdd33 sub_deg vss rppd w=0.8u l=12.8u
XRsub_deg18 vdd33 sub_deg vss rppd w=0.8u l=12.8u
XRsub_deg19 vdd33 sub_deg vss rppd w=0.8u l=12.8u
XRsub_deg20 vdd33 sub_deg vss rppd w=0.8u l=12.8u
XRsub_deg21 vdd33 sub_deg vss rppd w=0.8u l=12.8u
XRsub_deg22 vdd33 sub_deg vss rppd w=0.8u l=12.8u
XRsub_deg23 vdd33 sub_deg vss rppd w=0.8u l=12.8u
XRsub_deg24 vdd33 sub_deg vss rppd w=0.8u l=12.8u
XRsub_deg25 vdd33 sub_deg vss rppd w=0.8u l=12.8u
XMsub_cas isub vbpc sub_mid vdd33 sg13_hv_pmos w=2000u l=0.6u ng=200

* ENERGY NODE SOURCE IB/25
XMie_src ie_mid vbp ie_deg vdd33 sg13_hv_pmos w=80u l=1u ng=8 ; one unit, 24 uA
XRie_deg vdd33 ie_deg vss rppd w=0.8u l=12.8u ; 4.2 kOhm, one unit of the IB resistor, 16 squares like a 1u x 16u bar
XMie_cas ie vbpc ie_mid vdd33 sg13_hv_pmos w=80u l=0.6u ng=8

.ends rgc
