.subckt rgc in gate drain isub ie vbp vbpc vdd33 vss

* COMMON-GATE INPUT
XM1 drain gate in in sg13_hv_pmos w=1200u l=0.4u ng=60 ; gm/ID 13 at 600 uA, narrow so its gate load keeps the aux output pole high

* INPUT BIAS IB
XMib_src ib_mid vbp vdd33 vdd33 sg13_hv_pmos w=2000u l=1u ng=200 ; 25 units, gm/ID 11.7 at 0.3 uA/um
XMib_cas in vbpc ib_mid vdd33 sg13_hv_pmos w=2000u l=0.6u ng=200 ; gm/ID 13.5, vdsat 0.13 V

* TIMING SUBTRACTION ISUB
XMsub_src sub_mid vbp vdd33 vdd33 sg13_hv_pmos w=2000u l=1u ng=200
XMsub_cas isub vbpc sub_mid vdd33 sg13_hv_pmos w=2000u l=0.6u ng=200

* ENERGY NODE SOURCE IB/25
XMie_src ie_mid vbp vdd33 vdd33 sg13_hv_pmos w=80u l=1u ng=8 ; one unit, 24 uA
XMie_cas ie vbpc ie_mid vdd33 sg13_hv_pmos w=80u l=0.6u ng=8

.ends rgc
