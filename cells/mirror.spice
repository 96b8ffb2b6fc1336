.subckt mirror min tout eac eout ibhv vac vss

* DIODE LEG BOTTOM
* Unit: gm/ID 10 at 116 uA (2.9 mA / 25), L=0.5u keeps Vdsat near 0.2 V at the peak
XMd1 nd nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd2 nd nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd3 nd nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd4 nd nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd5 nd nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd6 nd nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd7 nd nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd8 nd nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd9 nd nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd10 nd nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd11 nd nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd12 nd nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd13 nd nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd14 nd nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd15 nd nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd16 nd nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd17 nd nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd18 nd nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd19 nd nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd20 nd nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd21 nd nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd22 nd nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd23 nd nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd24 nd nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMd25 nd nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4

* TIMING COPY BOTTOM
XMt1 nt nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4 $ the diode leg's unit, 25 for kT = 1
XMt2 nt nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt3 nt nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt4 nt nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt5 nt nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt6 nt nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt7 nt nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt8 nt nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt9 nt nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt10 nt nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt11 nt nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt12 nt nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt13 nt nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt14 nt nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt15 nt nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt16 nt nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt17 nt nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt18 nt nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt19 nt nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt20 nt nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt21 nt nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt22 nt nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt23 nt nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt24 nt nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4
XMt25 nt nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4

* ENERGY COPY BOTTOM
XMe1 ne nd vss vss sg13_lv_nmos w=14u l=0.5u ng=4 $ one unit against 25 for kE = 1/25

* CASCODES
* Every cascode takes its gate from the mirror input, so each bottom unit drains at the diode's own
* Vgs at every current and corner, and the copies hold their ratio with no bias line or servo. At
* ff, 85 C the units' Vgs at idle is only 0.24 V, which leaves a wide-swing diode cascode no room.
XMdc min min nd vss sg13_lv_nmos w=350u l=0.5u ng=100 $ same density as the units, so every copy drain tracks
XMtc tout min nt vss sg13_lv_nmos w=350u l=0.5u ng=100 $ copy compliance one unit Vgs and 0.1 V, 0.6 V at 2.9 mA at ss_cold
XMec nec min ne vss sg13_lv_nmos w=14u l=0.5u ng=4 $ one unit
XMeh eac vhv nec vss sg13_hv_nmos w=10u l=0.45u ng=2 $ gm/ID 12 at 116 uA, holds the LV cascode below 1 V

* HV CASCODE BIAS
* Two HV diodes and an LV diode, so vhv follows the HV cascode's own Vgs over the corners and leaves
* the LV cascode about 0.3 V at the 100 pC peak.
XMh1 ibhv ibhv h1 vss sg13_hv_nmos w=20u l=0.45u ng=2 $ 0.5 uA/um, half the HV cascode's idle density
XMh2 h1 h1 h2 vss sg13_hv_nmos w=20u l=0.45u ng=2 $ matches XMh1
XMh3 h2 h2 vss vss sg13_lv_nmos w=4u l=0.5u $ 2.5 uA/um, one LV Vgs under the HV pair
XRhv ibhv vhv vss rppd w=0.5u l=9.635u b=1 $ no DC, isolates the decoupling; folded once, same leff as 20 um
XChv vhv vss cap_cmim w=20u l=20u $ 0.6 pF, one gate to hold

* AC NODE
XRdc eac vac vss rppd w=0.5u l=35.83u b=7 $ 150 kOhm in eight folded segments, same leff as two of 145.5 um
XCac1 eac eout cap_cmim w=40.8u l=40.8u $ four of 2.5 pF make C_ac = 10 pF
XCac2 eac eout cap_cmim w=40.8u l=40.8u
XCac3 eac eout cap_cmim w=40.8u l=40.8u
XCac4 eac eout cap_cmim w=40.8u l=40.8u

.ends mirror
