.subckt mirror min tout eac eout vcn ib ibhv vac vss

* DIODE LEG BOTTOM
* Unit: gm/ID 10 at 116 uA (2.9 mA / 25), L=0.5u keeps Vdsat near 0.2 V at the peak
XMd1 nd min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd2 nd min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd3 nd min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd4 nd min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd5 nd min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd6 nd min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd7 nd min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd8 nd min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd9 nd min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd10 nd min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd11 nd min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd12 nd min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd13 nd min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd14 nd min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd15 nd min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd16 nd min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd17 nd min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd18 nd min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd19 nd min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd20 nd min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd21 nd min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd22 nd min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd23 nd min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd24 nd min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd25 nd min vss vss sg13_lv_nmos w=14u l=0.5u ng=4

* TIMING COPY BOTTOM
XMt1 nt min vss vss sg13_lv_nmos w=14u l=0.5u ng=4 $ the diode leg's unit, 25 for kT = 1
XMt2 nt min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt3 nt min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt4 nt min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt5 nt min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt6 nt min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt7 nt min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt8 nt min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt9 nt min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt10 nt min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt11 nt min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt12 nt min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt13 nt min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt14 nt min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt15 nt min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt16 nt min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt17 nt min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt18 nt min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt19 nt min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt20 nt min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt21 nt min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt22 nt min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt23 nt min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt24 nt min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt25 nt min vss vss sg13_lv_nmos w=14u l=0.5u ng=4

* ENERGY COPY BOTTOM
XMe1 ne min vss vss sg13_lv_nmos w=14u l=0.5u ng=4 $ one unit against 25 for kE = 1/25

* CASCODES
XMdc min vcnd nd vss sg13_lv_nmos w=350u l=0.5u ng=100 $ same density as the units, so every copy drain tracks
XMtc tout vcn nt vss sg13_lv_nmos w=350u l=0.5u ng=100 $ 0.45 V compliance at 2.9 mA
XMec nec vcne ne vss sg13_lv_nmos w=14u l=0.5u ng=4 $ one unit
XMeh eac vhv nec vss sg13_hv_nmos w=10u l=0.45u ng=2 $ gm/ID 12 at 116 uA, holds the LV cascode below 1 V

* CASCODE BIAS
XMrc nshift ib nr vss sg13_lv_nmos w=1.2u l=0.5u $ 10 uA at the unit density of 2.9 mA
XMrb nr vcn vss vss sg13_lv_nmos w=0.6u l=1u $ triode, sets the copy drains near 0.27 V at idle
XRshift ib nshift vss rppd w=1u l=5.865u b=1 $ 3.4 kOhm, lifts the replica gate above vcn; folded once, same leff as 13 um
XRvcn nshift vcn vss rppd w=0.5u l=9.635u b=1 $ no DC, keeps the bias source off the decoupled line; folded once, same leff as 20 um
XCvcn vcn vss cap_cmim w=30u l=30u $ 1.35 pF

* ENERGY CASCODE GATE
* A large charge drives the timing copy out of saturation, and its cascode then kicks vcn by tens of
* millivolts. The energy cascode takes its gate through a 1 us low-pass, so the kick never reaches it.
XRvcne vcn vcne vss rppd w=0.5u l=37.745u b=9 $ 200 kOhm, no DC; ten segments, same leff as 384 um
XCvcne vcne vss cap_cmim w=58u l=58u $ 5 pF

* DIODE CASCODE SERVO
* The diode cascode drains at min, only 0.05 V to 0.15 V above its source, so no fixed gate offset
* holds its source at the copies' level over corners. A slow amplifier sets vcnd so that the diode
* bottom sees the timing bottom's Vds, integrating on XCvcnd. Its unity gain near 60 kHz keeps a
* 100 pC pulse from moving vcnd by more than about half a millivolt.
XMsa pa nt sa sa sg13_hv_pmos w=20u l=4u ng=4 $ 80 um2 for offset, HV for the 0.9 V source lift
XMsb vcnd nd sb sb sg13_hv_pmos w=20u l=4u ng=4 $ matches XMsa
XRsa ibhv sa vss rppd w=0.5u l=31.56u b=5 $ 0.5% above XRsb, nulls the 3 mV systematic offset of the load; six segments, same leff as 193 um
XRsb ibhv sb vss rppd w=0.5u l=31.395u b=5 $ 100 kOhm degeneration, lowers gm to 8 uS; six segments, same leff as 192 um
XRpa pa na vss rppd w=0.5u l=38.135u b=1 $ 40 kOhm, brings the XMsa drain near the output level; folded once, same leff as 77 um
XMka na vcn ka vss sg13_lv_nmos w=4u l=0.5u $ load cascodes hold both load Vds equal
XMkb vcnd vcn kb vss sg13_lv_nmos w=4u l=0.5u $ matches XMka
XMla ka na vss vss sg13_lv_nmos w=8u l=8u ng=2 $ 64 um2, since the degeneration multiplies load mismatch into input offset
XMlb kb na vss vss sg13_lv_nmos w=8u l=8u ng=2
XCvcnd1 vcnd vss cap_cmim w=57.5u l=57.5u $ 20 pF integrator in four units of the area of one 115 um square, since one MIM may not exceed 5625 um2
XCvcnd2 vcnd vss cap_cmim w=57.5u l=57.5u
XCvcnd3 vcnd vss cap_cmim w=57.5u l=57.5u
XCvcnd4 vcnd vss cap_cmim w=57.5u l=57.5u

* SERVO START-UP
* At power-up IB reaches min through M1 before vcnd has risen, and with the diode cascode off min
* would climb towards the input stage's rail, far above what the LV units may take. XMst lets IB
* itself charge vcnd whenever min is one threshold above it, which turns the diode cascode on
* within a fraction of a microsecond. In use min sits below vcnd, so it is off.
XMst min min vcnd vss sg13_lv_nmos w=40u l=0.3u ng=4 $ LV for its low threshold, holds min under 1 V while it carries a few mA

* HV CASCODE BIAS
* The servo tail sits one HV PMOS Vgs and the degeneration above the copy drains, about 1.7 V,
* which is the gate bias the energy HV cascode needs.
XRhv ibhv vhv vss rppd w=0.5u l=9.635u b=1 $ no DC, isolates the decoupling; folded once, same leff as 20 um
XChv vhv vss cap_cmim w=20u l=20u $ 0.6 pF, one gate to hold

* AC NODE
XRdc eac vac vss rppd w=0.5u l=35.83u b=7 $ 150 kOhm in eight folded segments, same leff as two of 145.5 um
XCac1 eac eout cap_cmim w=40.8u l=40.8u $ four of 2.5 pF make C_ac = 10 pF
XCac2 eac eout cap_cmim w=40.8u l=40.8u
XCac3 eac eout cap_cmim w=40.8u l=40.8u
XCac4 eac eout cap_cmim w=40.8u l=40.8u

.ends mirror
