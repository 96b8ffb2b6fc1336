# Noise of the bias current sources

## What failed

Once the aux amplifier was fixed, the `.noise` summary of the `snr` bench at tt still had two
large terms from the input stage's bias side:

- IB and Isub in `rgc`, 0.67 mV each at the timing output. Both are PMOS sources at gm/ID 11.7
  (gm = 6.8 mS at 600 uA), and their current noise goes straight into the timing TIA.
- The LV current chain in `bias` that feeds the mirror's `ib` pin, 0.45 mV from the ib_mir copy and
  0.29 mV to 0.42 mV from each of the reference devices behind it. This current sets the mirror's
  cascode line, and its noise reaches the timing copy at all frequencies down to 10 kHz.

## Cause

Neither chain had any degeneration, so each device gave the full 4kT*gamma*gm of its channel.
A low-pass on the LV gate line does not help, because the timing output has no low-frequency
cut. We tried 200 kOhm and 5 pF on the ib_mir gate, and the resistor's own noise (0.39 mV) took the
place of the devices it filtered.

## Fix

- The IB, Isub and IB/25 sources drop 0.1 V on rppd (166 Ohm for the 600 uA sources, gm*R = 1.1).
  Every other source on the vbp line, including the replica unit in `bias`, drops the same 0.1 V,
  so the ratios hold. The vbpc resistor grows from 42 kOhm to 46.5 kOhm, which gives the source
  and its resistor 0.28 V in all.
- The LV chain has 10 kOhm under each NMOS and 7.5 kOhm over the PMOS diode and each of its five
  copies. The copies keep their compliance up to vdd12 - 0.25 V.
- The `vac` pull-up runs at 15 uA instead of 30 uA, with the follower halved to keep the replica
  density. This brings IB/25, the bias lines and `vac` to 0.09 mA at tt.

The headroom at `in` = 2.47 V at ss_cold is kept. The IB source sits 66 mV above its Vdsat there
and 35 mV above it at tt and ff_cold, and the cascode 75 mV above its own. The LV copies now give
9.8 uA to 10.5 uA over the corners, against 10.2 uA to 11.5 uA before.

## Results

Channel noise from `design/input/snr_noise.py` at tt, which runs a copy of the `snr` bench with the
cells of the working tree.

| source | before | after |
|---|---|---|
| IB source in `rgc` | 0.67 mV | 0.31 mV (resistor) and 0.24 mV (device) |
| Isub source in `rgc` | 0.68 mV | 0.31 mV (resistor) and 0.24 mV (device) |
| ib_mir copy in `bias` | 0.45 mV | 0.22 mV (device) and 0.19 mV (resistor) |
| LV reference devices in `bias` | 0.29 mV to 0.42 mV each | below 0.2 mV each, and 0.16 mV to 0.17 mV from each resistor |

The whole-channel figures also carry the mirror and timing TIA of the working tree at the time of
each run, so they move with that work as well. With those cells unchanged between the two runs,
the IB and Isub resistors took the total from 2.30 mV to 2.19 mV at tt. The LV chain's terms fell
from 0.55 mV^2 to 0.23 mV^2 in quadrature. The last run gave 21.0 dB at tt (20.5 mV over 1.82 mV).
