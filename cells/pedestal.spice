.subckt pedestal vtrim vtrim_f out ib vdd33 vdd12 vss

* TRIM LOW-PASS
* Spreads every change of slope of the trim over 30 us, so the cancellation below, which lags by
* its gate filter, leaves a residual far under a millivolt at a reversal of the trim ramp.
XRlp vtrim vtrim_f vss rppd w=0.5u l=59.295u b=31 $ 1 MOhm, its noise into the sensor stays near 1.4 pA/rtHz; folded in 32, same leff as 1920 um
XClp1 vtrim_f vss cap_cmim w=70.5u l=70.5u $ four of 7.5 pF make 30 pF, each under the kit's 5625 um2 per MIM
XClp2 vtrim_f vss cap_cmim w=70.5u l=70.5u
XClp3 vtrim_f vss cap_cmim w=70.5u l=70.5u
XClp4 vtrim_f vss cap_cmim w=70.5u l=70.5u
* Large-signal bypass: a trim step of more than about one HV threshold reaches the input stage at once.
XMup vtrim vtrim vtrim_f vss sg13_hv_nmos w=1u l=0.45u $ diode from the pin
XMdn vtrim_f vtrim_f vtrim vss sg13_hv_nmos w=1u l=0.45u $ diode towards the pin

* POWER-UP BYPASS
* The aux amplifier's pair kicks vtrim_f by about 0.4 V while it starts, which the low-pass
* would hold for a hundred microseconds. A switch shorts the low-pass for about 25 us after
* vdd33 rises, while por33 decays through 2 MOhm; after that it is off and draws nothing. The
* replica node x falls for about 15 us after power-up, and a release before it settles couples
* that fall into vtrim_f through XCr.
XCpor1 vdd33 por33 cap_cmim w=57.7u l=57.7u $ two of 5 pF make 10 pF, lifts por33 with the supply
XCpor2 vdd33 por33 cap_cmim w=57.7u l=57.7u
XRpor por33 vss vss rppd w=0.5u l=59.285u b=63 $ 2 MOhm, 20 us, so the release comes after the replica node has settled; folded in 64, same leff as 3840 um
XMpn por33_n por33 vss vss sg13_hv_nmos w=1u l=1u $ inverter, trips near 0.8 V
XMpp por33_n por33 vdd33 vdd33 sg13_hv_pmos w=1u l=1u
* The switch sits in its own NWell tied to the pin. With its well on vdd33, both of its junctions
* conducted from the trim pin into an unpowered vdd33 rail (3.4 mA at 1.95 V). Tied to the pin, the
* well only meets the substrate in reverse, and with vdd33 at zero the switch is simply on.
XMsw vtrim_f por33_n vtrim vtrim sg13_hv_pmos w=10u l=0.45u $ a few hundred ohms with its gate at ground

* REPLICA
XCr1 x vtrim_f cap_cmim w=57.7u l=57.7u $ two of 5 pF make 10 pF, Cd/32
XCr2 x vtrim_f cap_cmim w=57.7u l=57.7u

* CONVEYOR
* x is held near ground by a common-gate NMOS on the bias diode's gate line, and its current
* falls by the replica current.
XMref ib ib vss vss sg13_lv_nmos w=8u l=1u $ 10 uA diode, wide so its gate stays within the bias copy's compliance at ss_cold
XMi0 x ib vss vss sg13_lv_nmos w=0.4u l=2u $ 0.25 uA sink I0, a fortieth of the diode
XMcg ncg ib x vss sg13_lv_nmos w=20u l=1u ng=2 $ deep weak inversion, so x sits 0.2 V to 0.3 V up
XMpd ncg ncg vdd12 vdd12 sg13_lv_pmos w=1u l=4u $ diode carrying I0 minus the replica current
* When vtrim comes up, the replica capacitor lifts x far above what the LV devices may take, and I0
* alone would need tens of microseconds to bring it back. A diode to ground clamps it; at the 0.2 V
* to 0.3 V of normal operation it carries only picoamperes.
XMclamp x x vss vss sg13_lv_nmos w=0.5u l=2u $ clamp, off in use

* OUTPUT MIRROR
* Any voltage noise at x drives the replica too and comes out N times larger, so the mirror gate is
* filtered at 160 kHz. The gate of the DC compensation sink is filtered the same way.
XRf ncg gf vss rppd w=0.5u l=59.295u b=31 $ 1 MOhm, folded as XRlp
XCf gf vdd12 cap_cmim w=26u l=26u $ 1 pF
XMout out gf vdd12 vdd12 sg13_lv_pmos w=16u l=2u ng=2 $ 32 times XMpd in W/L, N = 32
XRg ib gs vss rppd w=0.5u l=59.295u b=31 $ 1 MOhm, folded as XRlp
XCg gs vss cap_cmim w=26u l=26u $ 1 pF
XMcomp out gs vss vss sg13_lv_nmos w=12.8u l=2u ng=2 $ 32 times XMi0, takes back the 8 uA that XMout adds

.ends pedestal
