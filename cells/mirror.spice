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
XMt1 nt min vss vss sg13_lv_nmos w=14u l=0.5u ng=4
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
XMec nec vcn ne vss sg13_lv_nmos w=14u l=0.5u ng=4 $ one unit
XMeh eac vhv nec vss sg13_hv_nmos w=10u l=0.45u ng=2 $ gm/ID 12 at 116 uA, holds the LV cascode below 1 V

* CASCODE BIAS
XMrc nshift ib nr vss sg13_lv_nmos w=1.2u l=0.5u $ 10 uA at the unit density of 2.9 mA
XMrb nr vcn vss vss sg13_lv_nmos w=0.6u l=1u $ triode, sets the copy drains near 0.27 V at idle
XRvcnd ib vcnd vss rppd w=0.5u l=20u $ no DC, keeps the bias source off the decoupled line
XRvcn nshift vcn vss rppd w=0.5u l=20u $ no DC, as above
XCvcnd vcnd vss cap_cmim w=30u l=30u $ 1.35 pF against the cascode source kick
XCvcn vcn vss cap_cmim w=30u l=30u $ 1.35 pF

* DIODE CASCODE OFFSET
* The diode cascode drains at min, 0.3 V below the copies, and draws more Vgs through DIBL.
* Its gate sits 34 mV above vcn so that the bottom devices see equal Vds at idle.
XRshift ib nshift vss rppd w=1u l=13u $ 3.4 kOhm at 10 uA

* HV CASCODE BIAS
XMhb ibhv vhv nh vss sg13_hv_nmos w=1u l=0.45u $ 10 uA, gm/ID near 12
XMlb nh nh vss vss sg13_lv_nmos w=0.5u l=2u $ long diode lifts vhv to about 1.7 V
XRhv ibhv vhv vss rppd w=0.5u l=20u $ no DC, isolates the decoupling
XChv vhv vss cap_cmim w=20u l=20u $ 0.6 pF, one gate to hold

* AC NODE
XRdc eac vac vss rppd w=0.5u l=145.5u b=1 $ 150 kOhm in two folded segments
XCac1 eac eout cap_cmim w=40.8u l=40.8u $ four of 2.5 pF make C_ac = 10 pF
XCac2 eac eout cap_cmim w=40.8u l=40.8u
XCac3 eac eout cap_cmim w=40.8u l=40.8u
XCac4 eac eout cap_cmim w=40.8u l=40.8u

.ends mirror
