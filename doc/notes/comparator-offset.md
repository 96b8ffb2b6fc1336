# Comparator offset

## Systematic offset

With the hysteresis in place, the first `comparator_t` tripped 1.6 mV below its threshold at tt
with every device matched, and 4.6 mV above it at ss_hot.

The gain stage of both comparators is a current mirror that converts to one output. It balances
where the mirror output sits at the diode voltage, but the buffer inverter flipped about 0.15 V
away from that point. The two stages together had a gain of only about 70, so the 0.15 V became
1.6 mV at the input. At ss_hot the preamplifier pair was also in triode, which is covered in the
note on the timing comparator input range.

The first buffer inverter is now skewed so that it trips close to the mirror diode voltage (a
strong PMOS in both cells), and two plain inverters after it restore the edges. The skewed
inverter does not track the mirror over corners, so some systematic offset remains (see the
block results below). In `comparator_t` it spans -1.2 mV (ss_hot) to 1.4 mV (ff_cold).

## Random offset

The random offset was measured with the kit's mismatch models (`mos_tt_mismatch`) over 30
fixed seeds in `design/comparators/offset.py`. Switching mismatch on in one group of devices at
a time showed that the gain stage was as large a source as the input pair, because it sits
behind a preamplifier gain of only 4 to 5:

| cell, devices with mismatch | sigma |
|---|---|
| first `comparator_t`, input pair | 0.57 mV |
| first `comparator_t`, gain stage | 1.11 mV |
| `comparator_e`, input pair | 0.29 mV |
| `comparator_e`, preamplifier loads | 1.06 mV |
| `comparator_e`, gain stage before the fix | 0.98 mV |
| `comparator_e`, gain stage after the fix | 0.53 mV |

The gain-stage devices were given the same care as the pair (L = 1 um to 2 um and WL = 8 um2),
and `comparator_t` moved to resistor loads. The totals are now:

| cell | target | before | now |
|---|---|---|---|
| `comparator_t` | 1.5 mV | 1.72 mV | 1.09 mV |
| `comparator_e` | 0.7 mV | 1.39 mV | 1.07 mV |

The fix cost delay in `comparator_e`, which went from 4.1 ns to 4.8 ns at tt.

`comparator_e` still misses its target. Its NMOS diode and cross-coupled loads sit at gm/ID 6
against 12 in the PMOS pair, and at L = 2 um they cannot shrink their share further. The next
version should take the resistor loads of `comparator_t`, which would also take the loads out of
the trade between speed and matching. Its input at 0.30 V leaves room for a 0.25 V drop to vss.
