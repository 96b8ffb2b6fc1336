.subckt restorer tin tout vref ib vdd12 vss

* BIAS
XMbias ib ib nb vss sg13_lv_nmos w=8u l=1u $ 10 uA, wide so its gate stays within the bias copy's compliance at ss_cold
XRbias nb vss vss rppd w=0.5u l=4.8u $ 2.5 kOhm, 25 mV, as every degenerated copy below
XMfref pf ib nfref vss sg13_lv_nmos w=3.2u l=1u $ 3.6 uA into the fold gate line, which scales the whole preamplifier
XRfref nfref vss vss rppd w=0.5u l=12u $ 6.25 kOhm
XMfd pf pf sfd vdd12 sg13_lv_pmos w=16u l=8u $ fold gate line, the same device as the fold sources
XRfd vdd12 sfd vss rppd w=1u l=96u $ 25 kOhm, 90 mV
XMtp td pf stp vdd12 sg13_lv_pmos w=20u l=8u ng=2 $ two fingers, so the drawn device stays within the latch-up distance of its well tie; 1.25 times the fold current, so the loads carry a fixed share of it
XRtp vdd12 stp vss rppd w=1u l=76.8u $ 20 kOhm, the same drop as XRfd
XMtd td td vss vss sg13_lv_nmos w=4u l=4u $ long, so the tail copy does not depend on the drain voltage
XMt1 tail1 td vss vss sg13_lv_nmos w=4u l=4u $ preamplifier tail near 4.5 uA, 1:1 with XMtd
XMt2a tail2 ib nt2 vss sg13_lv_nmos w=0.15u l=40u $ two long devices in series give about 9 nA
XMt2b nt2 ib vss vss sg13_lv_nmos w=0.15u l=40u
XMpsink pg ib np vss sg13_lv_nmos w=8u l=1u $ 10 uA into the PMOS gate line
XRpsink np vss vss rppd w=0.5u l=4.8u
XMpg pg pg spg vdd12 sg13_lv_pmos w=10u l=2u $ PMOS gate line, weak inversion at 10 uA
XRpg vdd12 spg vss rppd w=0.5u l=19.2u $ 10 kOhm

* PREAMPLIFIER
* A folded stage with its loads to ground, so its output sits a fixed height above ground at every
* supply. The pair's tail and the fold sources are copies of one PMOS line, so the load current,
* and with it the output level, follows the fold current and not the difference of two references.
* The pair's drains must stay near 0.7 V, or the pair leaves saturation and the gain falls to
* about 3. The loads are tapped lower down for the integrator. The error saturates once the
* integrator pair leaves its linear range, about 8 mV at the input, so a railed output after a
* large event counts as a few millivolts.
XRia tout ina vss rppd w=0.5u l=38.4u $ 20 kOhm between the timing output and the pair's 1.3 pF, more makes the power-up settle ring
XRib vref inb vss rppd w=0.5u l=38.4u $ matches XRia
XMa fa ina tail1 vss sg13_lv_nmos w=40u l=8u ng=4 $ weak inversion at 2.3 uA, 320 um2 for 0.3 mV of offset
XMb fb inb tail1 vss sg13_lv_nmos w=40u l=8u ng=4 $ matches XMa
XMfa fa pf sfa vdd12 sg13_lv_pmos w=16u l=8u $ 3.6 uA, 128 um2, of which 1.3 uA reach the load
XRfa vdd12 sfa vss rppd w=1u l=96u $ 25 kOhm, wide for its matching
XMfb fb pf sfb vdd12 sg13_lv_pmos w=16u l=8u $ matches XMfa
XRfb vdd12 sfb vss rppd w=1u l=96u
XRua fa ca vss rppd w=0.5u l=146u $ 76 kOhm, cascode gate near 0.58 V
XRma ca ta vss rppd w=0.5u l=292u $ 152 kOhm, integrator gate near 0.39 V
XRla ta vss vss rppd w=0.5u l=582.7u $ 303 kOhm, 531 kOhm in all for 0.69 V and a gain near 15
XRub fb cb vss rppd w=0.5u l=146u $ matches XRua
XRmb cb tb vss rppd w=0.5u l=292u $ matches XRma
XRlb tb vss vss rppd w=0.5u l=582.7u $ matches XRla

* INTEGRATOR
* The cascodes hold both drains of the pair at the same voltage wherever vc sits. Without them, the
* 0.4 V between nc and vc gave about 10 mV of offset at the integrator input, because the NMOS
* has a gm/gds below 50 in weak inversion even at 16 um.
XMcc nc ca dc vss sg13_lv_nmos w=4u l=4u $ cascode, gate from the load tap
XMdc vc cb dd vss sg13_lv_nmos w=4u l=4u $ matches XMcc
XMc dc ta tail2 vss sg13_lv_nmos w=4u l=16u ng=2 $ two fingers, drawn as two units in common centroid with XMd; 4.5 nA a side, its gm with the preamplifier's gain sets the loop time constant near 3 us
XMd dd tb tail2 vss sg13_lv_nmos w=4u l=16u ng=2 $ matches XMc
XMpc nc nc vdd12 vdd12 sg13_lv_pmos w=4u l=8u $ mirror load
XMpd vc nc vdd12 vdd12 sg13_lv_pmos w=4u l=8u $ matches XMpc
XCint1 vc vdd12 cap_cmim w=66.4u l=66.4u $ three of 6.6 pF make 20 pF, each under the kit's 5625 um2 per MIM
XCint2 vc vdd12 cap_cmim w=66.4u l=66.4u
XCint3 vc vdd12 cap_cmim w=66.4u l=66.4u

* FAST SETTLE
* After the 1.2 V supply rises, por jumps to three quarters of it and decays through 1 MOhm, which
* adds a much larger integrator tail for about 10 us. It settles a start far off the balance point,
* where the normal tail would need about a millisecond to slew the 20 pF.
XCpor_up1 por vdd12 cap_cmim w=57.7u l=57.7u $ 5 pF units, three up and one down; top plate on por, so the vdd12 bottom plate faces the rows under it
XCpor_up2 por vdd12 cap_cmim w=57.7u l=57.7u
XCpor_up3 por vdd12 cap_cmim w=57.7u l=57.7u
XCpor por vss cap_cmim w=57.7u l=57.7u
XRpor por vss vss rppd w=0.5u l=1920u $ 1 MOhm, 20 us with the four units
XMfs tail2 por nfast vss sg13_lv_nmos w=1u l=0.5u $ switch, off with por at ground
XMf nfast ib vss vss sg13_lv_nmos w=1.5u l=2.5u $ about 600 nA

* OUTPUT
* A steered PMOS source against a steady cascoded sink. Each end of the range is one device at its
* limit: the source turned off with vc at the supply, or fully on with vc at its low end. The
* integrator capacitor is referred to vdd12, so the source's gate follows supply ripple.
XMs tin vc ss vdd12 sg13_lv_pmos w=120u l=1u ng=12 $ about 30 uA at balance, wide so that 0.5 V of gate drive gives 60 uA at ss_hot
XRs vdd12 ss vss rppd w=2u l=26.9u $ 3.5 kOhm, 0.1 V at balance, leaves 0.28 V across the source at 1.08 V
XMkc tin vcr nk vss sg13_lv_nmos w=10u l=0.5u ng=2 $ cascode, keeps the sink's conductance off the timing input
XMk nk kf sk vss sg13_lv_nmos w=18u l=2u ng=2 $ 22 uA, four and a half times XMkd
XRk sk vss vss rppd w=0.5u l=23.1u $ 12 kOhm, 0.27 V, brings its noise current near that of the resistor

* SINK GATE
* The sink's reference copies the noisy PMOS gate line, so its gate is filtered near 100 kHz. A slower
* filter would bring the sink up after the fast-settle window has closed.
XMkp kg pg skp vdd12 sg13_lv_pmos w=5u l=2u $ 5 uA, half the gate line's diode
XRkp vdd12 skp vss rppd w=0.5u l=38.4u $ 20 kOhm, 0.1 V as the line's own resistor
XMkd kg kg skd vss sg13_lv_nmos w=4u l=2u $ reference diode at the sink's density
XRkd skd vss vss rppd w=0.5u l=104u $ 54 kOhm, the same drop as XRk
XRkf kg kf vss rppd w=0.5u l=384u $ 200 kOhm
XCkf kf vss cap_cmim w=73u l=73u $ 8 pF, 5329 um2, 1.6 us with XRkf

* CASCODE GATE
XMcbp vcr pg scb vdd12 sg13_lv_pmos w=2u l=2u $ 2 uA from the PMOS gate line
XRcbp vdd12 scb vss rppd w=0.5u l=96u $ 50 kOhm, 0.1 V as the line's own resistor
XRcb vcr ncb vss rppd w=0.5u l=529u $ 275 kOhm holds the sink's drain 0.55 V up, under the timing input
XMcb ncb ncb vss vss sg13_lv_nmos w=1u l=0.5u $ replica of XMkc at its density

.ends restorer
