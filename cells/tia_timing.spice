.subckt tia_timing in vref out ib vdd12 vss

* BIAS
XMbias ib ib vss vss sg13_lv_nmos w=2u l=1u $ 10 uA at gm/ID 10
XMtail tail ib vss vss sg13_lv_nmos w=30u l=1u ng=6 $ 150 uA, fifteen times the bias diode

* INPUT PAIR
XMin out in tail vss sg13_lv_nmos w=32u l=1u ng=4 $ gm/ID 14 at 75 uA, L=1u for gain and 1/f noise
XMref nref vref tail vss sg13_lv_nmos w=32u l=1u ng=4 $ matches XMin

* PMOS MIRROR LOAD
XMld nref nref vdd12 vdd12 sg13_lv_pmos w=56u l=1u ng=8 $ gm/ID 10 at 75 uA
XMlo out nref vdd12 vdd12 sg13_lv_pmos w=56u l=1u ng=8 $ matches XMld

* OUTPUT POLE
XCout out vss cap_cmim w=40u l=40u $ second output pole near 10 MHz

* FEEDBACK
XRt out in vss rppd w=1u l=77u $ 20 kOhm with the contact ends
XCt out in cap_cmim w=26u l=26u $ second-order shaping with the input capacitance

* INPUT CLAMPS
* Both followers hang on the output, so the amplifier gain makes them sharp and they stay off
* while the output is in its linear range. The NMOS sources the timing copy's current once the
* output rails, and the PMOS sinks Isub when it arrives before the input stage carries any current.
XMclo vdd12 out in vss sg13_lv_nmos w=200u l=0.13u ng=40 $ L=0.13u for the most current per gate area, 2.3 mA needs about 0.5 V
XMchi vss out in vdd12 sg13_lv_pmos w=40u l=0.13u ng=8 $ 0.6 mA at 0.6 V gate drive

.ends tia_timing
