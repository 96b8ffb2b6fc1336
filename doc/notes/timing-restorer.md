# Timing baseline restorer

## What failed

The timing baseline is set by the difference between Isub and the timing copy, two 600 uA paths,
at 20 mV/uA through RT. Over the eight mismatch samples of `trigger_mismatch` the first cut's
baseline spread from 510 mV to 874 mV against a comparator input range of about 465 mV to 920 mV,
sensor dark current moved it by 18 mV/uA, and at ff process, 85 C and low supplies it sat at
929 mV on every sample.

The first restorer's output was a steered, cascoded NMOS sink on `vc` against a fixed 50 uA PMOS
source. With the plain cascode mirror its range ran short at both ends, and its noise was three
times the budget.
- At ss_cold the sink stopped at 58 uA, a range end of -10.7 uA against the -16.4 uA that a
  channel four sigma low needs there. The sink's cascode gate sat only 0.2 V above a diode, so the
  sink device itself was in triode with 12 mV across it.
- At ff_hot `vc` cannot fall below about 0.27 V, where the low-threshold sink still drew 16.6 uA,
  so the source end was +36.1 uA at the end of the sweep. Within 5 mV of `vref_t` the integrator
  pair shares its tail and `vc` stays near 0.36 V, which left only +24.8 uA.
- The fixed source copied its 10 uA gate line five times over, with the noise of the bias diode
  and its copies. The restorer alone gave 9.6 pA/rtHz at 1 MHz at tt (`design/restorer/block.py`,
  schematic) against 3 pA/rtHz.

## Design

- A folded preamplifier compares the timing TIA output with `vref_t`. Its pair's tail and its
  fold sources are copies of one PMOS line, so its output holds near 0.69 V at every corner and
  its gain is 13 to 17. Taps on its loads bias the integrator's cascodes and pair. The design
  note on the restorer's offset gives the sizes and why.
- An NMOS pair at about 9 nA with cascodes and a PMOS mirror integrates on 20 pF (three MIM units).
  The error saturates near 8 mV at the input, so a railed output after a large event counts as a
  few millivolts.
- The output is a PMOS source driven by `vc` (120 um / 1 um, 3.5 kOhm to vdd12) against a fixed,
  cascoded NMOS sink of about 22 uA (12 kOhm, 0.27 V). The sink end is the sink alone with the
  source off, and the source end is the source fully on less the sink, so each end is one device
  at a limit that does not depend on the other.
- The integrator capacitor is referred to vdd12, so the source's gate follows supply ripple.
  From 1 MHz to 10 MHz the current into `tin` moves by under 0.005 uA per mV of vdd12 at every
  locked corner, and up to 50 MHz by at most 0.021 uA/mV, close to the first restorer's
  0.017 uA/mV to 0.030 uA/mV.
- The sink's gate copies the noisy PMOS gate line through a 54 kOhm degenerated diode and is
  filtered by 200 kOhm and 8 pF (100 kHz). A slower filter let the sink come up after the loop
  had begun to settle (see the design note on restorer start-up).
- A power-on signal from vdd12 (15 pF up, 5 pF down, 1 MOhm) adds a 600 nA integrator tail for
  about 10 us, so a start from `vc` at the supply settles in about 20 us and not in a millisecond.

At balance the source carries about 30 uA and the sink 22 uA, where the first restorer carried
50 uA and 44 uA. That lowers both the noise and the supply current.

## Range against what it must correct

The correction range comes from a DC sweep of the restorer alone (`design/restorer/range.py`,
schematic, `tin` held at 0.69 V, 10 uA into `ib`, `tout` from 0.60 V to 0.80 V). The sweep's ends
rail the preamplifier, so the range is also read with `tout` 5 mV from `vref_t`, where the
baseline must stay. The need is `restorer_ua` from `trigger` (`signoff sim ... --schematic
--samples 0`, plain cascode mirror). Positive is into `tin`.

The range must cover the need plus and minus four sigma of its spread over mismatch (5.44 uA over
30 seeds at tt), with 5 uA of dark current on the positive side only, because dark current flows
into `in`.

| corner | range, sweep ends (uA) | range at 5 mV (uA) | need (uA) | need with spread and dark current (uA) |
|---|---|---|---|---|
| tt | -25.2 to +94.3 | -25.2 to +81.6 | +6.3 | -15.4 to +33.1 |
| ss_hot | -23.1 to +53.3 | -23.1 to +39.0 | +4.7 | -17.1 to +31.4 |
| ss_cold | -22.5 to +65.9 | -22.5 to +56.1 | +5.4 | -16.4 to +32.2 |
| ff_cold | -27.2 to +145.1 | -27.2 to +135.7 | +7.3 | -14.5 to +34.0 |
| ff_hot | -25.0 to +56.5 | -25.0 to +45.6 | +5.7 | -16.1 to +32.5 |

The range covers the need with its spread at every locked corner, at the sweep's ends and within 5
mV of `vref_t`. The sink end has at least 6.0 uA of margin (ss_hot) and the source end at least 7.6
uA (ss_hot, at 5 mV). The sigma in this table is the one measured over 30 seeds at tt with the
earlier mirror (5.44 uA).

`make spread` (runs at commit b54bd3b, record written at commit 2f4b400) ran `trigger` on 30 seeds
at every locked corner with this restorer and the plain cascode mirror (design note on the restorer
spread, extracted core). The sigma is 3.2 uA to 4.4 uA, and the four-sigma span with 5 uA of dark
current fits the range at every corner, with 10.0 uA to spare at the sink end (ss_cold, -12.5 uA
against -22.5 uA) and 17.0 uA at the source end (ss_hot, +22.0 uA against +39.0 uA). No seed missed
or added a pulse, and the worst baseline stood 1.19 mV from `vref_t` (ff_hot). `make crossed` at
commit b54bd3b met every row at its six crossings, with a correction of 4.1 uA to 7.0 uA (design
note on crossed corners).

## Block figures

From `design/restorer/block.py` (schematic, the restorer alone with the timing TIA replaced by
tout = 0.826 V less 20 kOhm times the current into `tin`, so that the restorer holds +6.3 uA).
Noise is the highest output noise current from 1 MHz to 50 MHz. The step is the time for a 2 mV
step of the timing output to fall to 1/e. The start ramps vdd12 and `ib` over 1 us with the
stand-in clipped to the rails and gives the last time the output is more than 1 mV from its final
level.

| corner | noise (pA/rtHz) | conductance at `tin` (uS) | capacitance at `tin` (fF) | supply (uA) | step (us) | start (us) |
|---|---|---|---|---|---|---|
| tt | 2.26 | 1.68 | 85 | 65.1 | 4.82 | 18.4 |
| ss_hot | 2.32 | 2.18 | 91 | 60.4 | 10.51 | 17.5 |
| ss_cold | 2.00 | 2.11 | 87 | 58.4 | 5.03 | 17.6 |
| ff_cold | 2.32 | 1.70 | 88 | 69.6 | 2.28 | 21.8 |
| ff_hot | 2.32 | 2.16 | 90 | 65.3 | 4.57 | 15.7 |

The first restorer in the same fixture gave 8.5 pA/rtHz to 10.0 pA/rtHz, 2.6 uS to 8.5 uS, 191 fF
to 343 fF, 72.8 uA to 87.3 uA and a step of 2.49 us to 11.97 us. Its start took 13.1 us to 14.8 us
at tt, ff_cold and ff_hot and 52.5 us at ss_hot, and at ss_cold the timing output stayed at the
bottom rail through the 80 us run. The power at tt is 78 uW, or 90 uW with the 10 uA of `ib`
that the bias cell supplies (98 uW and 110 uW for the first restorer).

## Channel results

Every figure below is from `signoff sim` with `--schematic` (every cell from its schematic, the
plain cascode mirror included).

| testbench | corner | figure |
|---|---|---|
| `trigger` | tt | need +6.34 uA, baseline offset 0.074 mV, 50 fC step 11.27 mV, 0 missed |
| `trigger` | ss_hot | need +4.67 uA, baseline offset 0.123 mV, 50 fC step 10.51 mV, 0 missed |
| `trigger` | ss_cold | need +5.40 uA, baseline offset 0.034 mV, 50 fC step 11.76 mV, 0 missed |
| `trigger` | ff_cold | need +7.25 uA, baseline offset 0.063 mV, 50 fC step 11.66 mV, 0 missed |
| `trigger` | ff_hot | need +5.71 uA, baseline offset 0.225 mV, 50 fC step 9.68 mV, 0 missed |
| `trigger`, 8 mismatch samples | tt | baseline 0.016 mV to 0.740 mV from `vref_t` (sigma 0.371 mV), need +1.26 uA to +16.99 uA (sigma 5.15 uA), 0 missed |
| `dark_current` | tt | 0 errors, baseline within 0.039 mV |
| `dark_current` | ss_hot | 0 errors, baseline within 0.119 mV |
| `dark_current` | ss_cold | 0 errors, baseline within 0.083 mV |
| `dark_current` | ff_cold | 0 errors, baseline within 0.124 mV |
| `dark_current` | ff_hot | 0 errors, baseline within 0.181 mV |
| `snr` | tt | 22.20 dB (22.51 mV over 1.747 mV), 21.81 dB with the first restorer |
| `snr` | ff_hot | 22.01 dB (19.34 mV over 1.534 mV), 21.60 dB with the first restorer |
| `ramp` | ss_hot | no false fire, margin 9.91 mV, residual 0.587 mV |
| `startup` | ss_cold | 6.70 us, timing input at most 1.136 V |
| `startup` | ff_cold | 5.41 us, timing input at most 0.969 V |
| `events` | tt | 0 errors, baseline 1.36 mV lower before the last dark pulse than before the first event |

The SNR gains about 0.4 dB at both corners. The 100 fC peak rises, which we take to come from the
lower conductance and capacitance at `tin` (table above), and at tt the noise falls as well. The
baseline offsets without mismatch are larger than with the first restorer at the corners run with
both (0.123 mV against 0.050 mV at ss_hot, 0.034 mV against 0.006 mV at ss_cold, 0.063 mV against
0.023 mV at ff_cold), and every one stays under 0.3 mV. We have not traced the difference. `vc`
now balances between 0.48 V and 0.81 V in the block stand-in, where it sat between 0.50 V and
0.60 V before.

When this cell was first simulated, `make spread`, the mismatch samples away from tt, most of
the sign-off's rows and every bench on the extracted core had not been run with it. The
sign-off at five corners (CI of bc7ee43, extracted core), `make spread` and `make crossed` have
run it since, with the results above and in the README.
