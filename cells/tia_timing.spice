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

* SHAPING
* Cout and Cin put two poles in the loop besides RT CT. More Cin raises the SNR but lightens the
* damping at ff_cold, where the model bench fits the timing branch with two real poles and stops
* at a 25% miss. 1 pF with CT = 0.5 pF keeps that fit near 19%.
XCout1 out vss cap_cmim w=56.6u l=56.6u $ 4.8 pF, two MIMs for 9.6 pF under the 5625 um2 limit
XCout2 out vss cap_cmim w=56.6u l=56.6u $ 4.8 pF
XCin in vss cap_cmim w=25.8u l=25.8u $ 1 pF

* FEEDBACK
XRt out in vss rppd w=1u l=12.365u b=7 $ folded into eight segments, same leff as 107.8 um; 28 kOhm, a 100 fC peak near 23 mV at ff_hot for the ramp noise margin
XCt out in cap_cmim w=18.3u l=18.3u $ 0.5 pF, 14 ns with RT

* LOW CLAMP
XMclo vdd12 out in vss sg13_lv_nmos w=200u l=0.13u ng=40 $ L=0.13u for the most current per gate area, 2.3 mA needs about 0.5 V

* POWER-UP CLAMP
* Isub can lift the input before the mirror sinks it. XMps senses the input one PMOS threshold
* above vref and lifts the gate of XMcn, which sinks Isub. It needs neither vdd12 nor the bias,
* and with the input at vref it is off. XMps is long because at L=0.13u it leaked 70 nA at
* ff, 85 C, which held XMcn's gate at 70 mV and made the clamp a 15 kOhm shunt on the input.
XMps high vref in in sg13_lv_pmos w=40u l=0.5u ng=8 $ long for 8 nA of leakage at ff_hot, still 0.5 uA a few tenths of a volt above vref
XRpd high vss vss rppd w=0.5u l=23.28u b=79 $ 1 MOhm pull-down, folded into eighty segments, same leff as 1920 um
XMcn in high vss vss sg13_lv_nmos w=200u l=0.13u ng=40 $ 0.6 mA with 0.5 V on its gate at ss_cold

.ends tia_timing
