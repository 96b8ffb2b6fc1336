.subckt restorer tin tout vref ib vdd12 vss

* BIAS
XMbias ib ib nb vss sg13_lv_nmos w=8u l=1u $ 10 uA, wide so its gate stays within the bias copy's compliance at ss_cold
XRbias nb vss vss rppd w=0.5u l=4.8u $ 2.5 kOhm, 25 mV, as every degenerated copy below
XMt1 tail1 ib nt1 vss sg13_lv_nmos w=2u l=1u $ preamplifier tail near 2.5 uA, a quarter of the diode
XRt1 nt1 vss vss rppd w=0.5u l=19.2u $ 10 kOhm
XMt2a tail2 ib nt2 vss sg13_lv_nmos w=0.3u l=20u $ two long devices in series give about 20 nA
XMt2b nt2 ib vss vss sg13_lv_nmos w=0.3u l=20u
XMpsink pg ib np vss sg13_lv_nmos w=8u l=1u $ 10 uA into the PMOS gate line
XRpsink np vss vss rppd w=0.5u l=4.8u
XMpg pg pg spg vdd12 sg13_lv_pmos w=10u l=2u $ PMOS gate line, weak inversion at 10 uA
XRpg vdd12 spg vss rppd w=0.5u l=19.2u $ 10 kOhm

* PREAMPLIFIER
* A folded stage, so that its output sits a fixed 0.55 V above ground at every supply and the
* integrator pair below keeps its headroom. The error saturates once fa and fb leave that pair's
* linear range, about 10 mV at the input, so a railed output after a large event counts as a few
* millivolts.
XMa fa tout tail1 vss sg13_lv_nmos w=20u l=2u ng=2 $ weak inversion at 1.25 uA, 40 um2 for 0.6 mV of offset
XMb fb vref tail1 vss sg13_lv_nmos w=20u l=2u ng=2 $ matches XMa
XMfa fa pg sfa vdd12 sg13_lv_pmos w=3.5u l=2u $ 3.5 uA, of which 2.8 uA reach the load
XRfa vdd12 sfa vss rppd w=0.5u l=55u $ 28.6 kOhm
XMfb fb pg sfb vdd12 sg13_lv_pmos w=3.5u l=2u $ matches XMfa
XRfb vdd12 sfb vss rppd w=0.5u l=55u
XRla fa vss vss rppd w=0.5u l=384u $ 200 kOhm, 0.55 V and a gain near 6
XRlb fb vss vss rppd w=0.5u l=384u $ matches XRla

* INTEGRATOR
XMc nc fa tail2 vss sg13_lv_nmos w=4u l=4u $ 10 nA a side, its gm sets the loop time constant near 3 us
XMd vc fb tail2 vss sg13_lv_nmos w=4u l=4u $ matches XMc
XMpc nc nc vdd12 vdd12 sg13_lv_pmos w=4u l=4u $ mirror load
XMpd vc nc vdd12 vdd12 sg13_lv_pmos w=4u l=4u $ matches XMpc
XCint vc vss cap_cmim w=115u l=115u $ 20 pF, referred to ground as the sink's source

* FAST SETTLE
* After the 1.2 V supply rises, por follows it and decays through 1 MOhm, which adds a twenty
* times larger integrator tail for about 10 us. It settles a start far off the balance point,
* where the normal tail would slew the 20 pF for tens of microseconds.
XCpor_up vdd12 por cap_cmim w=81.6u l=81.6u $ 10 pF, lifts por with the supply
XCpor por vss cap_cmim w=81.6u l=81.6u $ 10 pF, about 10 us with XRpor
XRpor por vss vss rppd w=0.5u l=1920u $ 1 MOhm
XMfs tail2 por nfast vss sg13_lv_nmos w=1u l=0.5u $ switch, off with por at ground
XMf nfast ib vss vss sg13_lv_nmos w=1u l=2.5u $ about 400 nA

* OUTPUT
* A steered sink against a steady source, so the loop can both add and take current at the timing
* input: 0 to about 95 uA into the sink against 50 uA from the source. The timing input swings by
* about 8 mV in a 100 fC pulse, so the sink is cascoded and the source is long, to keep their
* conductance and capacitance from taking signal charge.
XMoc tin vcr nmo vss sg13_lv_nmos w=20u l=0.5u ng=2 $ cascode, 2.5 uA/um keeps its Vgs near 0.5 V and XMo saturated
XMo nmo vc so vss sg13_lv_nmos w=20u l=1u ng=2 $ 50 uA at balance, wide so that at ss_cold its gate still reaches 95 uA below 0.93 V
XRo so vss vss rppd w=2u l=30.8u $ 4 kOhm, 0.2 V, brings its noise current near that of the resistor
XMfix tin pg sfix vdd12 sg13_lv_pmos w=50u l=2u ng=5 $ 50 uA, five times the gate line's diode, long for a high output resistance
XRfix vdd12 sfix vss rppd w=2.5u l=19.2u $ 2 kOhm, 0.1 V as the diode's own resistor

* CASCODE GATE
XMcbp vcr pg scb vdd12 sg13_lv_pmos w=2u l=2u $ 2 uA from the PMOS gate line
XRcbp vdd12 scb vss rppd w=0.5u l=96u $ 50 kOhm, 0.1 V as the line's own resistor
XRcb vcr ncb vss rppd w=0.5u l=192u $ 100 kOhm lifts the cascode gate 0.2 V above the diode
XMcb ncb ncb vss vss sg13_lv_nmos w=1u l=4u $ diode near 0.7 V at 2 uA

.ends restorer
