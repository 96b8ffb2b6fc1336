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
(-20 C, low supplies, wcs) and ff_cold (-20 C, high supplies, bcs). The sensor is a 320 pF
capacitance with 2 ohm in series. The regulation loop keeps at least 55 degrees of phase margin
at every corner for sensors from 220 pF to 4 nF (``make sensor-range``, extracted core, record in
the design note on the sensor capacitance range). The limits are set by ss_cold at the low end
(55 degrees at about 209 pF) and by ss_hot at the high end (about 4.2 nF), and with a 20 pF
sensor the margin is negative, so the loop would oscillate.

The timing threshold is set at the baseline plus the response to 50 fC, and the energy threshold
at the baseline plus the response to 0.5 pC. At tt the timing comparator has 1.5 mV of
hysteresis and 3.0 ns of delay at 10 mV overdrive, and the energy comparator 1.6 mV and 4.8 ns
(design note on the comparator hysteresis, schematic).
The timing baseline is held at ``vref_t`` by a slow restorer against mirror mismatch and up to
5 uA of sensor dark current, and a trim ramp of 1 mV/us does not move it by more than 1 mV.

Function
--------

A charge Q from the sensor gives a timing pulse whose leading edge marks the arrival, and an
energy pulse whose width grows with Q. The energy TIA's peak is linear in Q up to 100 pC (about
5.8 mV/pC at tt). The ToT follows that peak through the energy branch's shaping (RE CE = 49 ns) and
its AC coupling (Rdc C_ac = 1.6 us). Because the AC coupling turns the shaped pulse into a bipolar
one, the pulse falls back through the threshold near the zero crossing of the undershoot, which
does not move with Q. The ToT therefore grows quickly up to about 10 pC and flattens above
100 pC.

.. image:: tot.png

The curve above is the model's, fitted at each corner (``make tot-curve`` at commit 1f1331d). At
tt the model gives 108.0 ns at 1 pC, 211.9 ns at 10 pC and 238.7 ns at 100 pC, and the channel
bench on transistors (extracted core, CI of 0c91aff) gives 107.6 ns, 210.7 ns and 235.6 ns for the
same charges.

Figures
-------

Each row gives the worst value over the corners (or over the eight mismatch samples at tt), the
margin to the limit at that corner, what was simulated, and the run that made it. "extracted
core, schematic blocks" means the drawn ``rgc``, ``aux_amp`` and ``mirror`` from Magic's
capacitance extraction of their layouts, with every other block as its schematic and estimated
wire loads between blocks. Rows marked stretch gate nothing. The rows from ``full_scale_margin``
to ``baseline_sag`` are the project's own, beside the specification's, and ``zin_core`` is the
drawn core alone with the bias cell as schematic. A count row (pulses, events) has no margin to
give.

.. figures start

.. Generated by doc/figures.py from CI of 0c91aff; do not edit by hand.

===================== ====================== ====================== =============== ============= ================================ =============
row                   limit                  worst                  at              margin        from                             run
===================== ====================== ====================== =============== ============= ================================ =============
zin                   <= 15 ohm              11.94 ohm              ss_hot          +3.06 (+20%)  extracted core, schematic blocks CI of 0c91aff
bandwidth             >= 25 MHz              49.14 MHz              ss_hot          +24.1 (+97%)  extracted core, schematic blocks CI of 0c91aff
rgc_loop              >= 55 deg              67.52 deg              ss_cold         +12.5 (+23%)  extracted core, schematic blocks CI of 0c91aff
startup               <= 20 us               6.7 us                 ss_cold         +13.3 (+67%)  extracted core, schematic blocks CI of 0c91aff
inl                   <= 1 % of full scale   0.2626 % of full scale ff_cold         +0.737 (+74%) extracted core, schematic blocks CI of 0c91aff
full_scale            >= 500 mV              545.6 mV               ss_hot          +45.6 (+9%)   extracted core, schematic blocks CI of 0c91aff
inl_stretch (stretch) <= 0.5 % of full scale 0.2626 % of full scale ff_cold         +0.237 (+47%) extracted core, schematic blocks CI of 0c91aff
energy_loop           >= 60 deg              84.24 deg              ss_hot          +24.2 (+40%)  extracted core, schematic blocks CI of 0c91aff
trigger               <= 0 pulses            0 pulses               tt              +0            extracted core, schematic blocks CI of 0c91aff
trigger_mismatch      <= 0 pulses            0 pulses               tt sample 1     +0            extracted core, schematic blocks CI of 0c91aff
ramp                  <= 0 pulses            0 pulses               tt              +0            extracted core, schematic blocks CI of 0c91aff
ramp_mismatch         <= 0 pulses            0 pulses               tt sample 1     +0            extracted core, schematic blocks CI of 0c91aff
snr                   >= 20 dB               20.72 dB               ss_hot          +0.719 (+4%)  extracted core, schematic blocks CI of 0c91aff
baseline_shift        <= 5 mV                0.002 mV               ss_cold         +5 (+100%)    extracted core, schematic blocks CI of 0c91aff
timing_loop           >= 60 deg              84.59 deg              ff_cold         +24.6 (+41%)  extracted core, schematic blocks CI of 0c91aff
jitter (stretch)      <= 20 ps rms           564.3 ps rms           ss_hot, not met -544 (-2721%) extracted core, schematic blocks CI of 0c91aff
channel               <= 0 events            0 events               tt              +0            extracted core, schematic blocks CI of 0c91aff
events_tt             <= 0 events            0 events               tt              +0            extracted core, schematic blocks CI of 0c91aff
power                 <= 16 mW               15.06 mW               tt              +0.941 (+6%)  extracted core, schematic blocks CI of 0c91aff
model                 <= 3 %                 2.094 %                ss_hot          +0.906 (+30%) model and extracted core         CI of 0c91aff
full_scale_margin     >= 525 mV              545.6 mV               ss_hot          +20.6 (+4%)   extracted core, schematic blocks CI of 0c91aff
model_full_scale      >= 500 mV              557 mV                 ss_hot          +57 (+11%)    model                            CI of 0c91aff
powerup_drain         <= 1.32 V              0.9581 V               ss_cold         +0.362 (+27%) extracted core, schematic blocks CI of 0c91aff
powerup_timing_input  <= 1.32 V              1.133 V                ss_cold         +0.187 (+14%) extracted core, schematic blocks CI of 0c91aff
baseline_mismatch     <= 5 mV                0.9434 mV              tt sample 8     +4.06 (+81%)  extracted core, schematic blocks CI of 0c91aff
dark_current          <= 0 pulses            0 pulses               tt              +0            extracted core, schematic blocks CI of 0c91aff
dark_baseline         <= 5 mV                0.152 mV               ff_cold         +4.85 (+97%)  extracted core, schematic blocks CI of 0c91aff
pedestal_residual     <= 1 mV                0.5166 mV              ss_hot          +0.483 (+48%) extracted core, schematic blocks CI of 0c91aff
baseline_sag          <= 2 mV                1.64 mV                tt              +0.36 (+18%)  extracted core, schematic blocks CI of 0c91aff
zin_core              <= 15 ohm              11.28 ohm              ss_hot          +3.72 (+25%)  extracted core alone             CI of 0c91aff
===================== ====================== ====================== =============== ============= ================================ =============

.. figures end

Energy branch
-------------

.. image:: inl.png

The INL residuals above are from the linearity bench in CI of 0c91aff (extracted core). The
largest residual sits at 50 pC at every corner, because the peak bends down above 50 pC and the
line through all seven points passes under it.

The energy output undershoots after an event by the charge that its AC coupling stored, and
the undershoot decays with ``tau_ac`` (1.3 us to 2.0 us by corner). We count the energy dead
time from the event's start until the output stays within 1% of the 100 pC peak of its baseline
(the INL limit), so that a following event's peak is off by less than that. The figures below
are from the model (``make tot-curve`` at commit 1f1331d, its record in ``doc/tot-curve.md``). A
300 pC event drives the energy TIA past its output range, which the model carries as a static
limit on the output. The overload has not been run on transistors.

========= ===================== ======================
corner    after 100 pC (us)     after 300 pC (us)
========= ===================== ======================
tt        3.35                  5.14
ss_hot    3.87                  6.03
ss_cold   3.83                  5.95
ff_cold   2.83                  4.26
========= ===================== ======================

The event benches keep the next event at least 1 us + 1.5 us ln(Q / 5 pC) after an event of
charge Q, which is 5.5 us after 100 pC.

Input impedance
---------------

.. image:: zin.png

The impedance is from the zin bench in CI of 0c91aff (extracted core), with the sensor in place,
at the three trims. Below a few megahertz the regulation loop's gain makes the input inductive,
and the impedance levels off near ``r_in`` (8 ohm to 11 ohm by corner) above 10 MHz. The trim
moves it by less than 0.2 ohm.

Timing branch
-------------

.. image:: timing.png

The timing output at tt for the 100 fC and 1 pC events of the channel bench in CI of 0c91aff
(extracted core). The 100 fC step is about 20 mV, and the trigger bench sets the 50 fC threshold
8.6 mV to 10.7 mV above the baseline by corner. The SNR at 100 fC is 20.7 dB to 21.4 dB by
corner. The jitter estimate at 1 pC is 400 ps to 560 ps rms, from ``.noise`` and the output's
slope at the threshold (4.0 mV/ns at tt, design note on the timing SNR), far from the 20 ps of
the stretch row. The single-stage timing TIA with 9.6 pF at its output was chosen for the SNR
row, and it sets that slow slope.

Power
-----

Idle power at tt from the power bench in CI of 0c91aff (extracted core, 5 us transient):

========== ==========
supply     power (mW)
========== ==========
vdd33      13.78
vdd12      1.28
total      15.06
========== ==========

The 3.3 V share is the input stage. The aux amplifier draws 2.89 mA at tt (schematic, design
note on the aux amplifier's noise), and IB and Isub are 0.6 mA each by design.

Layout
------

The drawn core is the three cells ``rgc``, ``aux_amp`` and ``mirror``, 334.5 um x 162.2 um,
290.7 um x 303.0 um and 334.5 um x 199.8 um. The ``kiesipm_core`` sign-off in CI of 0c91aff gives
their areas as 54269 um2, 88077 um2 and 66826 um2, 0.209 mm2 in all, with DRC clean and LVS
matched.

.. image:: core.png

Behavioural model
-----------------

``model/kiesipm.va`` is a continuous-time Verilog-A model of the whole channel, with the same
ports as ``channel`` and the two TIA outputs (``tout``, ``eout``) brought out. The model bench
(``benches/model.py``) fits its parameters at each corner from one AC analysis of the channel and
a DC sweep of both TIAs, then compares the model with the transistors on the energy peak at 1, 3,
10, 30 and 100 pC (the ``model`` row). The design note on the behavioural model gives its
equations and what it leaves out. The fitted parameters below are from the model bench at each
corner in ``make tot-curve`` at commit 1f1331d; the model bench in CI of 0c91aff printed the same
values.

=========== ======================================== ======= ======= ======= =======
parameter   meaning                                  tt      ss_hot  ss_cold ff_cold
=========== ======================================== ======= ======= ======= =======
r_in        input impedance plateau (ohm)            9.46    11.36   8.81    7.95
l_loop      loop inductance below the plateau (nH)   283.5   421.0   321.9   189.2
l_series    series inductance above it (nH)          14.4    19.5    15.5    10.7
gain_t      timing transimpedance (kohm)             17.76   18.03   20.16   16.63
tau_t1/2    timing poles, equal (ns)                 19.0    24.8    20.3    15.0
swing_t     timing output range (mV)                 344     306     352     333
gain_e      energy transimpedance (ohm)              695.7   741.6   786.5   633.9
tau_e       energy shaping, RE CE (ns)               49.8    61.0    60.1    40.3
tau_m       energy bandwidth pole (ns)               3.15    4.21    3.22    2.40
tau_ac      AC coupling (us)                         1.63    1.97    1.93    1.30
swing_e     energy output range (mV)                 877     756     759     1071
=========== ======================================== ======= ======= ======= =======

The model's energy peak is within 0.84% (tt), 2.09% (ss_hot), 1.83% (ss_cold) and 1.48%
(ff_cold) of the transistors' from 1 pC to 100 pC, worst at 100 pC in each case. The model is
linear below its output range, so it does not reproduce the transistors' 0.2% INL and must not
be used to predict it. The comparators are tanh discriminators with 1.5 mV of hysteresis and a
2 ns time constant, which are the model's defaults, not fitted values.

Open items
----------

Every row of the specification is met at the four corners except the jitter stretch row,
which gates nothing. The open items of ``signoff/pending`` are:

- The planted energy-copy fault (1/20 in place of 1/25) is not caught. The patch edits the
  mirror's schematic, while the channel simulates the mirror from its extracted layout.
- At 85 C with the fast NMOS corners and low supplies (crossings outside the locked corners), the
  timing baseline stands 5 mV to 62 mV above ``vref_t`` without mismatch, because the restorer
  runs out of range. Every pulse is still counted there.
- At the sf process, 27 C and high supplies, one mismatch seed gave no figure, because the
  operating point that starts the bench's temperature continuation failed.
- Over 30 mismatch seeds at tt, the four-sigma tail of the restorer's correction, with 5 uA of
  dark current, runs past the negative end of its range.
