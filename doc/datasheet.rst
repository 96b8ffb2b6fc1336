kiesipm SiPM readout channel
============================

kiesipm is one readout channel of a time-of-flight PET chip in IHP SG13G2. It takes the anode
current of a 3x3 mm2 SiPM and gives two digital pulses in the 1.2 V domain: a leading-edge timing
pulse and a time-over-threshold (ToT) energy pulse. The input is a regulated common-gate buffer
that holds the sensor node at a trimmed voltage. A cascoded current mirror copies the sensor
current into a timing branch and, scaled by 1/25, into an AC-coupled energy branch, each with its
own resistive-feedback TIA and continuous-time comparator. The energy peak stays within 1% of its
full scale from 1 pC to 100 pC on a 320 pF sensor.

::

    SiPM model            3.3 V domain                          |  1.2 V domain
    320 pF, 2 ohm   +-----------------------+   timing copy x1   |  +------------+   +--------------+
    Q(1 ns, 40 ns)->| rgc: M1, IB, Isub     |--------------------+--| tia_timing |-->| comparator_t |--> out_t
                    |      ^ gate           |   (minus Isub)     | ^+------------+   +--------------+
            +------>| aux_amp (self-biased, |   mirror           | |  ^ vref_t  |          ^ vth_t
            |       |  folded cascode, lead)|                    | +-restorer<--+
            |       +-----------------------+   energy copy      |
    vtrim --+-> pedestal: 30 us low-pass,       x1/25, Rdc, C_ac-+--| tia_energy |-->| comparator_e |--> out_e
                replica Cd/32, x32 ------------> timing TIA input|  +------------+   +--------------+
                                                                 |       ^ vref_e            ^ vth_e

Ports
-----

=========== ====== ========= ===============================================================
port        domain direction use
=========== ====== ========= ===============================================================
in          3.3 V  input     SiPM anode, signal current into the pin
vtrim       3.3 V  input     sets the input DC node, 1.70 V to 2.20 V
ibias_hv    3.3 V  input     reference current, 20 uA into a diode
ibias_lv    1.2 V  input     reference current, 10 uA into a diode
vref_t      1.2 V  input     timing TIA reference, 0.70 V
vref_e      1.2 V  input     energy TIA reference, 0.30 V
vth_t       1.2 V  input     timing threshold
vth_e       1.2 V  input     energy threshold
out_t       1.2 V  output    leading-edge timing pulse
out_e       1.2 V  output    ToT energy pulse
vdd33       3.3 V  supply    3.3 V +-10%
vdd12       1.2 V  supply    1.2 V +-10%
vss         both   supply    ground
=========== ====== ========= ===============================================================

Operating conditions
--------------------

The channel is specified from -20 C to 85 C with both supplies within +-10%. The sign-off corners
are tt (27 C, nominal supplies, typical passives), ss_hot (85 C, low supplies, wcs), ss_cold
(-20 C, low supplies, wcs), ff_cold (-20 C, high supplies, bcs) and ff_hot (85 C, low supplies,
wcs). The sensor is a 320 pF capacitance with 2 ohm in series. The regulation loop keeps at least
55 degrees of phase margin at every corner for sensors from 220 pF to 3 nF (``make sensor-range``
at commit b54bd3b, extracted core, record in the design note on the sensor capacitance range).
The limits are set by ss_cold at the low end (55 degrees at about 215 pF) and by ss_hot at the
high end (about 3.95 nF), and with a 20 pF sensor the margin is negative, so the loop would
oscillate.

The start-up figure is the input node's settling after a 1 us rise of vdd12, with vdd33 rising in
1 us beside it or over the 10 us before it. The timing branch is ready only once the restorer has
settled, and its fast settling needs a fast vdd12 edge. Before that the timing output can pass any
threshold, so ``out_t`` may fire while the channel starts (the timing output reached 1.04 V at
ss_cold in a hand run of the startup deck on the extracted cells of a6022bb, with that output
recorded). After a supply rise of 100 us or more, or a short dropout, the timing comparator stays
blind long after the supplies settle.

vdd33 must be quiet. Its ripple near 7 MHz reaches the timing output amplified, and a few
millivolts there fire the timing comparator with no charge.

The timing threshold is set at the baseline plus the response to 50 fC, and the energy threshold
at the baseline plus the response to 0.5 pC. Each channel's thresholds are set from that channel's
own baseline, because with mismatch one common energy threshold at the nominal 0.5 pC level misses
1 pC events in some channels. At tt the timing comparator has 1.5 mV of hysteresis and 3.0 ns of
delay at 10 mV overdrive, and the energy comparator 1.6 mV and 4.8 ns. These are schematic figures
(design note on the comparator hysteresis), and the hysteresis is read on a 15 mV/us triangle,
which adds the comparator's delay. The drawn comparators are slower, and a slow input sees less
hysteresis.
The timing baseline is held at ``vref_t`` by a slow restorer against mirror mismatch and up to
5 uA of sensor dark current, and a trim ramp of 1 mV/us does not move it by more than 1 mV.

The trim pin draws no more than leakage with either supply or both at zero (``trim_current``, under
1 pA from 1.70 V to 2.20 V at four corners and 0.37 nA at ss_cold in CI of 9426ee7, extracted
cells, whose netlists carry no well-to-substrate diode), so a trim source may come up before the
supplies. The ss_cold figure comes from an operating point that ngspice took from a 1 ms transient
(design note on the trim pin with a supply at zero). With vdd33 at
zero and vdd12 up, vdd12 drives 1.7 mA to 3.0 mA into the unpowered vdd33 rail through the timing
TIA's low clamp and the drain junctions of the Isub stack (schematic, operating point by corner), so
vdd12 must not come up before vdd33 (an open item).

Function
--------

A charge Q from the sensor gives a timing pulse whose leading edge marks the arrival, and an energy
pulse whose width grows with Q. The energy TIA's peak is linear in Q up to 100 pC (5.98 mV/pC to
6.06 mV/pC at 10 pC over the five corners, ``energy_gain`` in CI of 9426ee7, extracted cells). The
ToT follows that peak through the energy branch's shaping (RE CE = 49 ns) and its AC coupling (Rdc
C_ac = 1.6 us). Because the AC coupling turns the shaped pulse into a bipolar one, the pulse falls
back through the threshold near the zero crossing of the undershoot, which does not move with Q. The
ToT therefore grows quickly up to about 10 pC and flattens above 100 pC.

.. image:: tot.png

The curve above is the model's, fitted at each of the five corners (``make tot-curve`` at commit
fef9258, before the seven cells after the core were drawn). At tt the model gives 107.8 ns at
1 pC, 211.4 ns at 10 pC and 237.9 ns at 100 pC, and the channel bench on transistors (extracted
cells, CI of 9426ee7, pulse width at half the supply) gives 114.7 ns, 221.5 ns and 241.3 ns for
the same charges.

Figures
-------

Each row gives the worst value over the corners (or over the eight mismatch samples at tt), the
margin to the limit at that corner, what was simulated, and the run that made it. "extracted
cells" means all ten drawn cells from Magic's capacitance extraction of their layouts, the kit's
inverter on each comparator output from its layout too, and estimated wire loads for the routing
between cells. Rows marked stretch gate nothing. The rows from ``full_scale_margin``
to ``baseline_sag`` are the project's own, beside the specification's, ``channel_extracted`` is the whole
channel's own configuration on the same netlists, and ``zin_core`` is the drawn core alone with
the bias cell and both TIAs as schematics. A count row (pulses, events) has no margin to
give.

.. figures start

.. Generated by doc/figures.py from CI of 28b75ca; do not edit by hand.

===================== ====================== ====================== =============== ============= ========================= =============
row                   limit                  worst                  at              margin        from                      run
===================== ====================== ====================== =============== ============= ========================= =============
zin                   <= 15 ohm              11.96 ohm              ss_hot          +3.04 (+20%)  extracted cells           CI of 28b75ca
bandwidth             >= 25 MHz              55.42 MHz              ss_hot          +30.4 (+122%) extracted cells           CI of 28b75ca
rgc_loop              >= 55 deg              66.64 deg              ss_cold         +11.6 (+21%)  extracted cells           CI of 28b75ca
startup               <= 20 us               6.821 us               ff_hot          +13.2 (+66%)  extracted cells           CI of 28b75ca
inl                   <= 1 % of full scale   0.2376 % of full scale ss_hot          +0.762 (+76%) extracted cells           CI of 28b75ca
full_scale            >= 500 mV              584.5 mV               ss_cold         +84.5 (+17%)  extracted cells           CI of 28b75ca
inl_stretch (stretch) <= 0.5 % of full scale 0.2376 % of full scale ss_hot          +0.262 (+52%) extracted cells           CI of 28b75ca
energy_loop           >= 60 deg              81.72 deg              ss_hot          +21.7 (+36%)  extracted cells           CI of 28b75ca
trigger               <= 0 pulses            0 pulses               tt              +0            extracted cells           CI of 28b75ca
trigger_mismatch      <= 0 pulses            0 pulses               tt sample 1     +0            extracted cells           CI of 28b75ca
ramp                  <= 0 pulses            0 pulses               tt              +0            extracted cells           CI of 28b75ca
ramp_mismatch         <= 0 pulses            0 pulses               tt sample 1     +0            extracted cells           CI of 28b75ca
snr                   >= 20 dB               22.55 dB               ss_hot          +2.55 (+13%)  extracted cells           CI of 28b75ca
baseline_shift        <= 5 mV                0.002 mV               ss_hot          +5 (+100%)    extracted cells           CI of 28b75ca
timing_loop           >= 60 deg              73.77 deg              ff_cold         +13.8 (+23%)  extracted cells           CI of 28b75ca
jitter (stretch)      <= 20 ps rms           620.7 ps rms           ss_hot, not met -601 (-3003%) extracted cells           CI of 28b75ca
channel               <= 0 events            0 events               tt              +0            extracted cells           CI of 28b75ca
events_tt             <= 0 events            0 events               tt              +0            extracted cells           CI of 28b75ca
power                 <= 16 mW               15.03 mW               tt              +0.973 (+6%)  extracted cells           CI of 28b75ca
model                 <= 3 %                 2.389 %                ff_hot          +0.611 (+20%) model and extracted cells CI of 28b75ca
full_scale_margin     >= 525 mV              584.5 mV               ss_cold         +59.5 (+11%)  extracted cells           CI of 28b75ca
energy_gain           5.4 to 6.6 mV/pC       6.063 mV/pC            tt              +0.537 (+8%)  extracted cells           CI of 28b75ca
model_full_scale      >= 500 mV              594.7 mV               ss_cold         +94.7 (+19%)  model                     CI of 28b75ca
model_board           <= 3 %                 2.389 %                ff_hot          +0.611 (+20%) model and extracted cells CI of 28b75ca
powerup_drain         <= 1.32 V              1.023 V                ss_cold         +0.297 (+22%) extracted cells           CI of 28b75ca
powerup_timing_input  <= 1.32 V              1.166 V                ss_cold         +0.154 (+12%) extracted cells           CI of 28b75ca
release_step          <= 1 mV                0.1657 mV              ff_cold         +0.834 (+83%) extracted cells           CI of 28b75ca
trim_current          <= 1 uA                0.0003634 uA           ss_cold         +1 (+100%)    extracted cells           CI of 28b75ca
baseline_mismatch     <= 5 mV                0.7523 mV              tt sample 2     +4.25 (+85%)  extracted cells           CI of 28b75ca
dark_current          <= 0 pulses            0 pulses               tt              +0            extracted cells           CI of 28b75ca
dark_baseline         <= 5 mV                0.2629 mV              ff_cold         +4.74 (+95%)  extracted cells           CI of 28b75ca
snr_margin            >= 21.5 dB             22.55 dB               ss_hot          +1.05 (+5%)   extracted cells           CI of 28b75ca
ramp_noise_margin     >= 1 mV                2.309 mV               ss_hot          +1.31 (+131%) extracted cells           CI of 28b75ca
pedestal_residual     <= 1 mV                0.7983 mV              ss_hot          +0.202 (+20%) extracted cells           CI of 28b75ca
baseline_sag          <= 2 mV                2.647 mV               tt, not met     -0.647 (-32%) extracted cells           CI of 28b75ca
channel_extracted     <= 0 events            0 events               tt              +0            extracted cells           CI of 28b75ca
zin_core              <= 15 ohm              11.27 ohm              ss_hot          +3.73 (+25%)  extracted core alone      CI of 28b75ca
===================== ====================== ====================== =============== ============= ========================= =============

.. figures end

Energy branch
-------------

.. image:: inl.png

The INL residuals above are from the linearity bench in CI of 9426ee7 (extracted cells). The
largest residual sits at 50 pC at every corner, because the peak bends down above 50 pC and the
line through all seven points passes under it.

The energy output undershoots after an event by the charge that its AC coupling stored, and
the undershoot decays with ``tau_ac`` (1.3 us to 1.9 us by corner, model bench in CI of 9426ee7).
We count the energy dead time from the event's start until the output stays within 1% of the
100 pC peak of its baseline (the INL limit), so that a following event's peak is off by less than
that. This bounds the following event's TIA peak only. The ToT pulse of a small event after a
large one can be shortened or lost for longer, because the undershoot lowers its baseline against
the fixed threshold. The figures below
are from the model (``make tot-curve`` at commit fef9258, its record in ``doc/tot-curve.md``). A
300 pC event drives the energy TIA past its output range, which the model carries as a static
limit on the output. The overload has not been run on transistors.

========= ===================== ======================
corner    after 100 pC (us)     after 300 pC (us)
========= ===================== ======================
tt        3.29                  5.01
ss_hot    3.84                  5.95
ss_cold   3.78                  5.84
ff_cold   2.79                  4.18
ff_hot    3.83                  5.94
========= ===================== ======================

The event benches keep the next event at least 1 us + 1.5 us ln(Q / 5 pC) after an event of
charge Q, which is 5.5 us after 100 pC.

Input impedance
---------------

.. image:: zin.png

The impedance is from the zin bench in CI of 9426ee7 (extracted cells), with the sensor in place,
at the three trims. Below a few megahertz the regulation loop's gain makes the input inductive,
and the impedance levels off near ``r_in`` (8 ohm to 11.5 ohm by corner) above 10 MHz. The trim
moves it by less than 0.2 ohm.

Timing branch
-------------

.. image:: timing.png

The timing output at tt for the 100 fC and 1 pC events of the channel bench in CI of 9426ee7
(extracted cells). The 100 fC step is about 27 mV, and the trigger bench sets the 50 fC threshold
12.2 mV to 14.1 mV above the baseline by corner. The SNR at 100 fC is 22.55 dB (ss_hot) to
23.19 dB (ss_cold), and the ramp noise margin (the 50 fC step less the pedestal residual less five
times the rms noise, worst trim end) is 2.31 mV (ss_hot) to 3.60 mV (ff_cold), against the
project's 21.5 dB and 1 mV.

The jitter estimate at 1 pC is 436 ps (ff_cold) to 621 ps (ss_hot) rms, from ``.noise`` and the
output's slope at the threshold (2.9 mV/ns to 4.6 mV/ns), far from the 20 ps of the stretch row.
No shaping of this channel can meet that row: the series noise of the aux amplifier on the
320 pF sensor alone bounds the jitter of a 1 pC pulse (1 ns rise, 40 ns decay) at 76 ps to 86 ps
rms at tt and 91 ps to 103 ps at ss_hot (Cramer-Rao bound, hand arithmetic on the aux amplifier's
simulated noise density, design note on the timing SNR), and the shunt noise at the timing input
only raises it. The single-stage timing TIA with RT = 28 kOhm, 1 pF at its input and 9.6 pF at
its output was chosen for the SNR and the ramp noise margin, and it sets the slow slope.

Power
-----

Idle power at tt from the power bench in CI of 9426ee7 (extracted cells, 5 us transient):

========== ==========
supply     power (mW)
========== ==========
vdd33      13.78
vdd12      1.25
total      15.03
========== ==========

The 3.3 V share is the input stage. The aux amplifier draws 2.89 mA at tt (schematic, design
note on the aux amplifier's noise), and IB and Isub are 0.6 mA each by design.

Layout
------

Every leaf cell is drawn, passes the DRC that the ``kiesipm_channel`` sign-off runs (the kit's
KLayout decks) and is matched by Magic and netgen in it. Two of the kit's rules that those decks
do not flag, the latch-up ties (LU.b) and the space beside wide Metal3 (M3.e), are met by drawing.
The areas below are that sign-off's, the same in CI of 9426ee7 and in its DRC, LVS and
extraction checks run alone on the layouts of a6022bb. The cells are not yet placed in a top
level; the wire loads of the channel's netlist stand for the routing between them.

============ ==================== ===========
cell         size (um)            area (um2)
============ ==================== ===========
rgc          334.5 x 162.2        54269
aux_amp      290.7 x 303.0        88077
mirror       158.0 x 153.0        24171
bias         196.7 x 186.0        36592
pedestal     221.2 x 277.7        61425
tia_timing   152.7 x 135.9        20760
restorer     340.0 x 212.2        72155
tia_energy   186.8 x 89.2         16659
comparator_t 111.9 x 115.3        12897
comparator_e 146.0 x 102.5        14969
total                             401974
============ ==================== ===========

The ten cells hold 0.402 mm2 of layout, of which the input stage (``rgc``, ``aux_amp``) is 35%.

.. image:: layout.png

Behavioural model
-----------------

``model/kiesipm.va`` is a continuous-time Verilog-A model of the whole channel, with the same
ports as ``channel`` and the two TIA outputs (``tout``, ``eout``) brought out. The model bench
(``benches/model.py``) fits its parameters at each corner from one AC analysis of the channel and
a DC sweep of both TIAs, then compares the model with the transistors on the energy peak at 1, 3,
10, 30 and 100 pC (the ``model`` row). A second model channel in the same bench has its trim pin
driven through 1 kOhm with no capacitor and its references and thresholds through 1 kOhm, and is
held to the same 3% (the ``model_board`` row). The model's trim pin draws no current, as the
chip's draws no more than leakage, so the two rows read the same. The design note on the
behavioural model gives its equations and what it leaves out. The fitted parameters below are
those that the model bench printed at each corner in CI of 28b75ca (extracted cells).

=========== ======================================== ======= ======= ======= ======= =======
parameter   meaning                                  tt      ss_hot  ss_cold ff_cold ff_hot
=========== ======================================== ======= ======= ======= ======= =======
r_in        input impedance plateau (ohm)            9.54    11.47   8.87    8.04    10.96
l_loop      loop inductance below the plateau (nH)   272.8   408.8   311.3   179.5   387.5
l_series    series inductance above it (nH)          14.8    20.3    16.0    10.8    19.6
gain_t      timing transimpedance (kohm)             27.09   29.17   29.64   24.77   28.36
tau_t1/2    timing poles, equal (ns)                 24.7    31.7    26.6    19.4    30.2
swing_t     timing output range (mV)                 351     311     356     340     251
gain_e      energy transimpedance (ohm)              725.5   805.5   794.1   648.8   804.8
tau_e       energy shaping, RE CE (ns)               50.2    61.3    60.2    40.4    61.3
tau_m       energy bandwidth pole (ns)               3.86    4.88    4.03    3.14    4.56
tau_ac      AC coupling (us)                         1.57    1.92    1.87    1.26    1.92
swing_e     energy output range (mV)                 877     756     759     1071    758
=========== ======================================== ======= ======= ======= ======= =======

The model's energy peak is within 2.186% (tt), 2.197% (ss_hot), 1.748% (ss_cold), 2.190% (ff_cold)
and 2.389% (ff_hot) of the transistors' at 1, 3, 10, 30 and 100 pC, the charges compared, with
ideal sources and with the trim, references and thresholds through 1 kOhm alike (CI of 28b75ca).
The model is linear below its output range, so it does not reproduce the transistors' 0.2% INL
and must not be used to predict it. The comparators are tanh discriminators with 1.5 mV of
hysteresis and a 2 ns time constant, which are the model's defaults, not fitted values.

Open items
----------

Every row of the specification is met at the five locked corners on the extracted cells except
the jitter stretch row, which gates nothing and which the input's series noise puts out of reach
(Timing branch above). Every project row is met but one. The open items of ``signoff/pending``
are:

- The project's baseline sag after the event train reads 2.65 mV at tt against 2 mV (1.37 mV with
  the restorer as its schematic). Each large event charges the wiring of the integrator's common
  source, which runs at 4.5 nA a side, through one side of its pair, and the integrator keeps that
  charge. Three layout attempts took that node from 127 fF to 29 fF (design note on drawing the
  rest of the channel).
- With vdd33 at zero and vdd12 up, vdd12 drives 1.69 mA (tt) to 3.02 mA (ff_cold) into the
  unpowered vdd33 rail, through the timing TIA's low clamp and the drain junctions of the Isub
  stack in ``rgc``, and with vdd12 at zero and vdd33 up about 26 uA flows into vdd12 (schematic,
  operating point). No row holds either yet, so vdd33 must come up first.
- The jitter stretch row asks for 20 ps rms at 1 pC against 436 ps (ff_cold) to 621 ps (ss_hot).
