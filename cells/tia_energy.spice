.subckt tia_energy in vref out ib vdd12 vss

* BIAS
XMbias ib ib vss vss sg13_lv_nmos w=2u l=1u $ 10 uA at gm/ID 10
XMbn pbias ib vss vss sg13_lv_nmos w=2u l=1u $ 10 uA into the PMOS bias diode
XMbp pbias pbias vdd12 vdd12 sg13_lv_pmos w=5u l=0.5u $ 2 uA/um, gm/ID 11
XMtail tail pbias vdd12 vdd12 sg13_lv_pmos w=40u l=0.5u ng=8 $ 80 uA, low Vdsat for the 0.85 V source at 1.08 V

* INPUT PAIR
XMin nd in tail vdd12 sg13_lv_pmos w=24u l=0.5u ng=4 $ gm/ID 12 at 40 uA
XMref n1 vref tail vdd12 sg13_lv_pmos w=24u l=0.5u ng=4 $ matches XMin

* NMOS MIRROR LOAD
XMld nd nd vss vss sg13_lv_nmos w=8u l=1u ng=2 $ gm/ID 10 at 40 uA
XMlo n1 nd vss vss sg13_lv_nmos w=8u l=1u ng=2 $ matches XMld

* OUTPUT STAGE
XMcs out n1 vss vss sg13_lv_nmos w=40u l=1u ng=8 $ same density as the load, no systematic offset
XMsrc out pbias vdd12 vdd12 sg13_lv_pmos w=100u l=0.5u ng=20 $ 200 uA sources the 91 uA peak into RE
XRz n1 nz vss rppd w=1u l=4u $ nulling resistor near 1/gm of the output device
XCc nz out cap_cmim w=26u l=26u $ 1 pF, crossover near 60 MHz with the 0.8 feedback factor

* FEEDBACK
XRe out in vss rppd w=1u l=71u $ 18.4 kOhm, 545 mV at 100 pC at ss_hot, 9% above the full-scale row and 0.86 V at the output
XCe1 in out cap_cmim w=30.1u l=30.1u $ two halves of CE = 2.75 pF, tau_E stays 49 ns; top plate on in, so the bottom plate's substrate capacitance sits on out
XCe2 in out cap_cmim w=30.1u l=30.1u

.ends tia_energy
