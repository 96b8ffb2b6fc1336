.subckt rgc in gate drain isub ie vbp vbpc vdd33 vss

* COMMON-GATE INPUT
XM1 drain gate in in sg13_hv_pmos w=1200u l=0.4u ng=60 ; gm/ID 13 at 600 uA, narrow so its gate load keeps the aux output pole high

* INPUT BIAS IB
* The sources of IB, Isub and IB/25 drop 0.1 V on rppd, which cuts their noise current by about
* 2.4. That leaves the source device 35 mV to 65 mV above Vdsat over the corners, so the stack
* has no room for more.
XMib_src ib_mid vbp ib_deg vdd33 sg13_hv_pmos w=2000u l=1u ng=200 ; 25 units, gm/ID 11.7 at 0.3 uA/um
XRib_deg vdd33 ib_deg vss rppd w=20u l=12.8u ; 166 Ohm, gm*R = 1.1
XMib_cas in vbpc ib_mid vdd33 sg13_hv_pmos w=2000u l=0.6u ng=200 ; gm/ID 13.5, vdsat 0.13 V

* TIMING SUBTRACTION ISUB
XMsub_src sub_mid vbp sub_deg vdd33 sg13_hv_pmos w=2000u l=1u ng=200
XRsub_deg vdd33 sub_deg vss rppd w=20u l=12.8u
XMsub_cas isub vbpc sub_mid vdd33 sg13_hv_pmos w=2000u l=0.6u ng=200

* ENERGY NODE SOURCE IB/25
XMie_src ie_mid vbp ie_deg vdd33 sg13_hv_pmos w=80u l=1u ng=8 ; one unit, 24 uA
XRie_deg vdd33 ie_deg vss rppd w=1u l=16u ; 4.2 kOhm, 25 times the IB resistor
XMie_cas ie vbpc ie_mid vdd33 sg13_hv_pmos w=80u l=0.6u ng=8

.ends rgc
