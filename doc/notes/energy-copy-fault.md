# Energy-copy fault not caught by the INL row

The plan expected an energy copy sized 1/20 instead of 1/25 to clip the energy TIA at 100 pC
and fail `inl` at the slow corners. We planted it as `tests/faults/energy_copy_ratio.patch`
(the copy drawn as 1.25 units against 25) and ran `linearity` on a patched copy.

| corner | INL | full scale |
|---|---|---|
| ss_cold | 0.55% | 671 mV |
| ss_hot | 0.54% | 625 mV |

The energy TIA still has headroom at 100 pC: its output reaches about 0.97 V at 1.08 V of
supply without clipping, so the row stays met. The fault stays in the configuration as a listed
miss. The row that should see it is the model's, which compares the energy gain with the
transistors and is not built yet.
