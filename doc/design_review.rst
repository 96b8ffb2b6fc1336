Design review of the channel plan
=================================

The plan was read by reviewers who had no part in it, with only the specification and the plan in
hand. They worked concrete cases by hand arithmetic and reported faults they could show. Each row
below gives the failing case, its severity, what the plan now does about it, and the bench that
covers it. A second reading added case 9, which was also found by arithmetic only. The first cut
on transistors was then reviewed from its netlists and runs, with one more reading of the revised
plan, which gave cases 10 to 18. Cases 19 and 20 were met while closing the corners. The channel
with its core extracted and the plan for a fifth corner were then read once more, which gave
cases 21 to 31.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 14

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - 100 pC at the slow corners. With RE = 19 kOhm and CE = 2.6 pF the energy peak is 0.61 V,
       so the output reaches 0.91 V against a 0.90 V ceiling at 1.08 V, and the INL items already
       used the whole 1%.
     - blocks ``inl``
     - RE = 17 kOhm with CE = 2.9 pF (tau_E = 49 ns) gives 0.53 V to 0.56 V at every corner and an
       output from 0.26 V to 0.86 V. The INL budget is split again to leave 0.3%.
     - ``linearity`` (rows ``inl`` and ``full_scale``) at ss_hot and ss_cold
   * - 2
     - 100 pC at ss_cold. The timing TIA saturates above about 1 pC, a 0.40 V clamp sets the timing
       copy's drain, and a copy with a stacked HV cascode needs 0.5 V to 1.0 V at 2.9 mA. It enters
       triode and pulls 0.1 pC to 0.4 pC from the shared gate line before the energy peak.
     - costs ``inl`` margin
     - Wide-swing LV cascoded mirror with copy drains near 0.25 V and 0.45 V of compliance, a
       decoupled cascode gate line, ``vref_t`` = 0.70 V and the clamp at 0.60 V.
     - ``linearity`` prints the timing copy's Vds - Vdsat at the 100 pC peak
   * - 3
     - Start-up with the aux amplifier dead. ``in`` settles near the mirror input or pins at vdd33,
       and a bench that compares ``in`` with its own final value passes.
     - blocks ``startup``
     - ``settle_us`` is judged against ``vtrim`` and the aux bias current, and a run that never
       gets there reports its full length. A second case ramps vdd33 over 10 us with vdd12 1 us late.
     - ``startup`` and the planted start-up fault
   * - 4
     - Power-up. Isub comes up with vdd33 while M1 carries nothing, RT cannot take 600 uA, and the
       LV timing input rises to about 2 V until a clamp to vdd12 conducts.
     - overstress, no row
     - A clamp keeps the timing input below 1.2 V. ``startup`` prints the highest timing-input
       voltage and runs once with vdd33 leading.
     - ``startup`` (printed ``timing_input_max_v``)
   * - 5
     - A 1 pC event 1 us to 4.5 us after a 100 pC event sits in the 6% AC-coupling undershoot and
       stays under the energy threshold, so a good circuit fails ``events`` or ``channel``.
     - fails ``events_tt`` on a good circuit
     - Event gaps of 1 us + 1.5 us ln(Q/5 pC), dark pulses 0.5 us from events, and ``channel`` in
       rising charge order. The dead time goes into the datasheet.
     - ``events_tt``, ``channel``; the dead time on the model in ``make tot-curve`` (3.35 us after
       100 pC at tt, 3.87 us at ss_hot), stated in the datasheet
   * - 6
     - SNR at 100 fC at ss_hot with a 1.7 mA aux amplifier. vn reaches 2.3 nV/rtHz and the shunt
       noise 19 pA/rtHz, so the SNR is 19.7 dB.
     - blocks ``snr``
     - Aux amplifier at 2.7 mA with 1.75 mA in the pair, vn <= 1.5 nV/rtHz at tt and 1.8 nV/rtHz
       at ss_hot. kT = 1/2 is kept as a 1 mW lever.
     - ``snr`` at every corner, ``power``
   * - 7
     - Phase margin at ss_cold. gm1 >= 12 mS needs gm/ID = 20, so M1 grows to 3.5 pF to 8 pF of gate,
       the aux output pole falls to 19 MHz to 69 MHz and the margin to 46 to 54 degrees.
     - blocks ``rgc_loop``
     - gm1 >= 10 mS at ss_hot with about 3.5 pF of gate, aux Gm >= 15 mS into at most 3.6 pF, and a
       lead network (0.67 kOhm, 50 pF) that flattens the aux gain to 20 dB above 5 MHz.
     - ``rgc_loop`` at ss_cold, ``zin`` at ss_hot
   * - 8
     - CI time. 86 runs, and ``.tran 1n 400u`` in the ramp deck forces 400,000 points per run.
     - costs the 30 minute aim
     - The ramp deck sets a 20 ns maximum step, and the plan carries a run table.
     - wall time of ``.ci/run``
   * - 9
     - Trim ramp with noise at tt. The 1 mV/us ramp through the 320 pF sensor is a steady 0.32 uA,
       a 6.4 mV pedestal under an 11.2 mV threshold. With about 1.65 mV rms of noise the margin is
       2.9 sigma, and noise near 10 MHz would cross it at about 150 kHz, roughly 15 false fires in
       a 100 us ramp. A noiseless transient reports none.
     - fails ``ramp`` on a noisy circuit
     - ``ramp`` also counts a false fire wherever the threshold minus the peak timing output is
       under five times the rms output noise from ``.noise``. The ``pedestal`` block cancels the
       ramp current at the timing TIA input by feed-forward from a replica capacitor, and the
       ``restorer`` takes out what is left.
     - ``ramp`` and ``ramp_mismatch``; ``ramp`` prints the residual (``pedestal_residual`` row)
   * - 10
     - Timing baseline over the eight mismatch samples of ``trigger_mismatch`` at tt: 510 mV to
       874 mV, from the copy-to-Isub mismatch at 20 mV/uA, against a comparator input range of
       about 465 mV to 920 mV.
     - yield, no locked row
     - ``restorer``: a slow loop that senses the timing TIA output against ``vref_t`` and sinks or
       sources up to about 40 uA at the TIA input.
     - ``baseline_mismatch`` row on ``trigger`` over 8 samples; ``design/restorer/offset.py`` over
       30 seeds (written, not run yet)
   * - 11
     - Sensor dark current at tt moves the timing baseline by 18 mV/uA, so 1 uA holds the timing
       comparator high with the threshold set at zero dark current.
     - product failure, no row
     - The ``restorer`` absorbs 0 to 5 uA.
     - ``dark_current`` and ``dark_baseline`` rows
   * - 12
     - ``startup`` at ss_cold with 1 us supply ramps: the mirror input, the gate of 51 LV units,
       reaches 2.59 V (2.08 V at ff_cold) while the diode cascode's gate is still low.
     - LV overstress at every power-up
     - A diode-connected LV device from the mirror input to the diode cascode's gate lets IB charge
       it, so the cascode turns on within a fraction of a microsecond.
     - ``powerup_drain`` and ``powerup_timing_input`` rows on ``startup``
   * - 13
     - Trim reversal at the top end at ss_hot. The conveyor's input noise reaches the timing input
       as e_n w Cd whatever the mirror ratio, so its output mirror must be filtered below about
       0.7 MHz, and with only the board's 1 us trim filter the reversal leaves 1.8 mV to 2.0 mV
       against a 1.4 mV budget.
     - fails ``ramp`` after the fix of 9
     - An on-chip 30 us low-pass on ``vtrim`` ahead of the aux amplifier and the replica capacitor,
       with a large-signal bypass and a power-up bypass, so ``startup`` still settles in time.
     - ``ramp`` (``residual_mv``), ``startup``
   * - 14
     - ``events`` at tt with a linear restorer at 2 kHz. Each 100 pC event rails the timing output
       for about 0.15 V us, so the baseline falls about 1.9 mV an event, the whole 50 fC step by the
       end of the train.
     - fails ``events_tt``
     - The restorer's error input saturates at about 8 mV, through a folded preamplifier ahead of
       its integrator.
     - ``events_tt``; ``events`` prints the baseline before its last dark pulse (``baseline_sag``
       row)
   * - 15
     - The planted layout fault as first planned, the energy copy with the wrong finger count,
       passes LVS, because the kit's setup merges parallel fingers and compares total width.
     - the layout fault would not be caught
     - The energy copy is drawn as two units (28 um in place of 14 um).
     - the ``energy_copy_two_units`` fault of ``kiesipm_core`` (fails ``lvs``)
   * - 16
     - ``ramp`` or ``trigger`` after an operating point taken from ngspice's transient fallback: a
       restorer with an 80 us time constant keeps most of a 190 mV offset through the bench's 30 us
       hold.
     - flaky fails of locked rows
     - A fast-settle start: a power-on signal from vdd12 raises the integrator's current twenty
       times for about 10 us.
     - ``ramp_mismatch``, ``trigger_mismatch``
   * - 17
     - ``full_scale`` at ss_hot is 513 mV against 500 mV, 2.6% of margin before extraction.
     - risks ``full_scale``
     - RE raised to 18.4 kOhm with CE at 2.75 pF, so tau_E stays 49 ns.
     - ``full_scale_margin`` row (525 mV) on ``linearity`` at every corner, extracted
   * - 18
     - Crossed corners on the first cut's benches. At ff process, 85 C, low supplies and wcs
       passives the timing baseline sits at 929 mV, all 100 fC pulses are missed, SNR reads
       15.6 dB and INL 0.88%. At sf, 85 C, low supplies, ``full_scale`` is 494 mV.
     - fails ``trigger``, ``snr``, ``full_scale`` off the locked corners
     - The ``restorer`` covers the systematic shift at the other crossings, and the energy gain
       is raised (case 17). ``snr`` reads 20.5 dB and ``inl`` 0.85% at ff, 85 C, low supplies.
     - ``make crossed`` and its record in the design notes. On this design the ff and fs
       crossings at 85 C still put the baseline above ``vref_t`` (the restorer's range ends),
       with every pulse counted; listed in the pending list
   * - 19
     - The whole channel's operating point at ss_cold. Gmin and source stepping both fail, and
       ngspice's transient fallback leaves the restorer and the mirror servo unsettled, so every
       timing row there fails or reads a figure that is not a result.
     - voids every ss_cold row
     - Each channel bench runs through ``benches/continuation.py``, which seeds the operating
       point with nodesets from a DC sweep of the temperature out of 27 C and fails the run on
       any transient fallback.
     - every channel bench at ss_cold, and ``tests/test_continuation.py``
   * - 20
     - ``startup`` at ss process, -20 C, 1.08 V and bcs passives. The trim low-pass's power-up
       bypass let go at 8 us, while the pedestal's replica node was still falling, and its
       fall reached the trim through the replica capacitor: the input node stood 11 mV off at
       25 us.
     - fails ``startup`` off the locked corners
     - The power-on delay's resistor doubled to 2 MOhm; ``startup`` settles in 6.60 us there.
     - ``make crossed`` (crossing ``ss_cold_bcs``)
   * - 21
     - ff process, 85 C, 1.08 V and 2.97 V, wcs. The mirror input falls to 0.24 V, the diode
       leg's servo rails, the timing copy carries 638 uA against 599 uA of Isub, and the restorer
       runs out of range: the baseline stands 62 mV above ``vref_t``, and 5 uA of dark current
       would hold the timing comparator.
     - fails the baseline rows at a condition the specification allows
     - Locked corner ``ff_hot``. The mirror is a plain cascode, every cascode gate on the mirror
       input, so each copy drains at the diode's own Vgs (design note on the mirror copy ratio at
       hot, fast corners). The restorer's need at ``ff_hot`` is 5.7 uA.
     - every row at ``ff_hot``; ``make crossed`` at ff, 85 C, 1.32 V, bcs
   * - 22
     - ``ramp`` at ss_hot passes by 0.16 mV, and at ``ff_hot`` it fails (6.85 mV against
       7.17 mV, SNR 20.5 dB).
     - a locked row at risk
     - The plain cascode mirror and the quieter restorer raise the SNR; the ramp bench prints
       its noise margin, and the project holds SNR to 21.5 dB and that margin to 1 mV.
     - ``snr_margin`` and ``ramp_noise_margin`` rows at every corner
   * - 23
     - A channel four sigma low at ss_cold needs -13.3 uA against the restorer's -10.7 uA, and
       the range table counted dark current on both sides.
     - the baseline is lost on the mismatch tail at ss_cold
     - The restorer is a steered PMOS source against a fixed cascoded sink, with -22.5 uA or
       beyond at every corner; dark current counts on its one side.
     - ``make spread`` (30 seeds of ``trigger`` at every locked corner) and its record
   * - 24
     - ``startup`` with vdd33 ramped over 10 us: the pedestal's bypass lets go at 26.9 us, after
       the bench's 25 us record.
     - the row does not see the release
     - The bench runs to 40 us with its judgement unchanged and prints the release time and the
       step of ``in`` across it.
     - ``release_step`` row (1 mV) on ``startup``
   * - 25
     - The energy-copy fault edits only the mirror's schematic, which the channel no longer
       simulates, and no row bounds the energy gain from above.
     - a fault entry that can never fire
     - A short ``energy_gain`` bench and row with both bounds; the fault edits the schematic and
       the layout script together and rebuilds the extraction.
     - ``energy_copy_ratio`` and ``energy_re_digit`` faults, caught by ``energy_gain``
   * - 26
     - Once ``tia_energy`` is drawn, the RE fault's schematic-only patch stops reaching the
       simulation.
     - the fault would go uncaught after the drawing
     - The patch edits RE in the schematic and in the energy TIA's layout script together, and
       both of its entries rebuild the extraction.
     - ``energy_re_digit`` (``energy_gain``) and ``energy_re_digit_model`` (``model_full_scale``)
   * - 27
     - Seven MIM capacitors of the schematic cells exceed the kit's 5625 um2 per device.
     - no drawn cell can hold them
     - Split into units in ``pedestal``, ``restorer`` and ``tia_timing``; ``snr``, ``ramp``
       and ``pedestal_residual`` were run again.
     - DRC of the ten drawn cells in ``kiesipm_channel``
   * - 28
     - CI took 32 minutes and 196 CPU-minutes at four corners, about 245 with a fifth, past a
       2-core machine's limit.
     - submissions would stop landing
     - Fine time steps only where a figure needs them, pulses early in their records, and the
       circuit faults on the short ``energy_gain`` bench.
     - the sign-off run's wall time and CPU-minutes in the README
   * - 29
     - ``baseline`` reads the integrator's static error with the restorer in the loop, however
       much of its range the trim uses.
     - the row reads near zero whatever the trim costs
     - The bench also prints the restorer's correction at both trim ends.
     - ``baseline`` (``restorer_170_ua``, ``restorer_220_ua``)
   * - 30
     - Jitter at 1 pC: the Cramer-Rao bound with 1.33 nV/rtHz on 320 pF is 86 ps rms, and the best
       leading edge at the 50 fC level about 220 ps, against 20 ps.
     - a stretch row, out of reach by analysis
     - None; the datasheet states the bound.
     - ``jitter``, printed
   * - 31
     - The trim at 1.95 V with both supplies at zero: 3.44 mA flows from the trim pin into the
       vdd33 rail through the NWell of the pedestal's power-up switch.
     - back-powering at every power-up with the trim present
     - The switch sits in its own NWell on the trim pin (design note on the trim pin with a
       supply at zero).
     - ``trim_current`` row (1 uA) with vdd33, vdd12 or both at zero
   * - 32
     - The model returned the sensor current through its trim pin, so a 1 kOhm trim source left
       its energy peak 77% low.
     - the model misleads its users
     - The current returns through a node held at the trim voltage.
     - ``model_board`` row
