# kiesipm

kiesipm is one SiPM readout channel for a time-of-flight PET chip in IHP SG13G2. A regulated
common-gate (RGC) current buffer holds the sensor node at a trimmed voltage. A cascoded current
mirror copies the sensor current into a timing branch and a scaled energy branch, and two
continuous-time comparators give a leading-edge timing pulse and a time-over-threshold (ToT)
energy pulse in the 1.2 V domain. The energy copy reaches its TIA through a MIM capacitor, so its
baseline does not move with the trim, and the mirror load keeps the input stage out of saturation
up to 100 pC on a 320 pF sensor.

```
 SiPM model            3.3 V domain                          |  1.2 V domain
 320 pF, 2 ohm   +-----------------------+   timing copy x1   |  +------------+   +--------------+
 Q(1 ns, 40 ns)->| rgc: M1, IB, Isub     |--------------------+--| tia_timing |-->| comparator_t |--> out_t
                 |      ^ gate           |   (minus Isub)     |  +------------+   +--------------+
   vtrim ------->| aux_amp (self-biased, |   mirror           |       ^ vref_t            ^ vth_t
                 |  folded cascode, lead)|   energy copy      |
                 +-----------------------+   x1/25, Rdc, C_ac-+--| tia_energy |-->| comparator_e |--> out_e
                                                              |  +------------+   +--------------+
                                                              |       ^ vref_e            ^ vth_e
```

Every block is a hand-written SPICE subcircuit in `cells/`, one block a file, built from the
PDK's sg13_lv and sg13_hv transistors, rppd resistors and cap_cmim capacitors, each device sized
from the gm/ID tables in `design/gmid/`. The top level `cells/channel.spice` wires the blocks and
carries estimated wire loads (the PDK's `cparasitic`).

## Results

RESULTS_TABLE

## Use

Two commands do all the set-up on a fresh machine of this kind (ngspice, the IHP PDK and
`signoff` installed). The first runs the main job, the channel bench at tt, and writes
`build/channel.png`. The second runs the tests and the whole sign-off.

```
make channel
make check
```

`make check` runs pytest on the measurement code and `signoff run` on each configuration in
`signoff/`. CI (`.ci/run`) installs what it uses and runs `make check`, then prints
`signoff/pending`.

## Sign-off

The project needs the `signoff` tool. It runs every bench in `benches/` at the corners of the
specification, with fixed-seed mismatch where a row asks for it, and holds each figure to the
specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. Until
every row is met, the verdict is SIGNOFF OPEN, and every open item stands in `signoff/pending`
with its reason and best figure.

## Files

| folder | contents |
|---|---|
| `cells/` | the blocks and the top level |
| `benches/` | one ngspice deck per row, the bench board, the sensor model and post scripts |
| `design/` | the gm/ID sweep and its tables, and block-level sizing scripts |
| `kiesipm/` | measurement code used by the benches, and the ngspice runner for design scripts |
| `tests/` | pytest cases of the measurement code, and the planted faults |
| `doc/` | the design review table and the design notes |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
