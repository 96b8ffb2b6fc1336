# Drawing the rest of the channel

The seven cells after the core (`bias`, `pedestal`, `tia_timing`, `restorer`, `tia_energy`,
`comparator_t`, `comparator_e`) are drawn like the core: one gdstk script a cell in `layout/`,
the kit's PCells made one at a time in KLayout, device rows over their tap strips, drops to
Metal3, one Metal4 track a net and Metal3 spines. Matched devices sit in common-centroid or
mirrored rows with shorted dummies at both ends, and the MIM units lie over the rows or beside
them. Every cell passes the DRC that `kiesipm_channel` runs (the kit's KLayout decks) and its LVS;
two rules those decks do not flag are in the design note on two kit rules that the sign-off's DRC
does not flag.

## Bent resistors in LVS

### What failed

The first cuts of `bias`, `pedestal`, `tia_timing` and `comparator_t` drew their long rppd bent,
with the schematic still giving the straight length. LVS failed (XRbpc, 89.5 um in the schematic
and 90.9 um in the layout), because the sign-off's match compares the length that it extracts
for a bent body, which counts each bend differently from the kit's model.

### Fix

Those schematics now give the bent resistors as drawn: the PCell's segment length `l` and its
bends `b`, with the same effective length in the kit's model within 0.01% (XRlp, XRf and XRg of
the pedestal 59.3 um with 31 bends for 1920 um, XRpor 59.3 um with 63 bends, XRt of the timing
TIA 12.4 um with 7 bends). `layout/fingers.py` still writes each of them as the straight
resistor of that length, so the benches simulate the value of the design. The restorer keeps its
straight schematic and chooses each bent segment length between the two bend counts, so that it
matches within the tolerance; its extracted resistors, which the benches simulate, come out 0.24%
to 0.65% above the schematic.

## Probes on merged devices

### What failed

Once the restorer ran from its merged extraction, `baseline` stopped with "no such device": the
timing benches read the restorer's output currents by name (`xrestorer.xms`, `xmk`), and the merge
named its instances `Xm0_0` and up, with drain and source in sorted order.

### Fix

The merge keeps each instance's schematic name and drain (design note on merged fingers).

## Finger count is not neutral

The timing TIA's bias diode and tail were first redrawn at 1 um fingers for a finger-by-finger
interdigitation, with `ng` raised in the schematic to match. The schematic alone moved the 100 fC
peak at ff_hot from 24.57 mV to 23.97 mV (we did not trace which of the model's terms follows
`ng`). That change was taken back: the diode and the two tail halves sit side by side at their
original finger widths. Only the restorer's integrator pair (two units each, for its common
centroid) and XMtp (one 20 um finger broke the latch-up rule) changed `ng`, and the benches
simulate their extraction, not the schematic.

## The kit's PMOS PCell

The LV `pmos` PCell draws some of its Metal1 and GatPoly boxes twice. The comparator and timing
TIA scripts read the PCell's Metal1 stripes to place their drops, and the doubled boxes shifted
that count by one, so source and drain drops changed places and nets shorted. The scripts drop
the duplicate boxes before counting.

## Coupling found in the extraction

| cell | nets | first cut | drawn | change |
|---|---|---|---|---|
| `pedestal` | por33 to x | 18.7 fF | 0 fF | track and spine order |
| `pedestal` | gf to gs | 27.5 fF | below 1 fF | track and spine order |
| `tia_timing` | in to out | 17.9 fF | 10.5 fF | track order, in and out spines 3 um apart |
| `comparator_t` | d1 to d2 | 13.6 fF | 1.8 fF | track order |
| `comparator_e` | d1 to d2 | 36 fF | 5.4 fF | track order |
| `restorer` | tin, in all | 29.6 fF | 24.0 fF | wide stripe gaps on tall devices |
| `restorer` | tout to vref | 12.3 fF | 0.4 fF | vss track between them |

## Drawing in parallel

### What failed

With the cells drawn in parallel (`make layout` and `make extracted` run one job a core), KLayout
processes failed on missing files in `/tmp`: the kit's PCell library writes its preprocessed
modules to the temporary folder under fixed names and deletes them after import, so two
processes removed each other's files. A PCell read back while another process was still writing
it was a second hazard. Make also deleted the GDS of cells that it drew only on the way to their
extraction, as intermediate files.

### Fix

`layout/kit.py` gives each KLayout process its own temporary folder under `build/layout/tmp` and
writes each PCell under a name of its own before moving it into place. The Makefile keeps the GDS
(`.SECONDARY`). A cold build of the ten cells takes about 2 minutes on 8 cores.

## Baseline sag on the drawn restorer

### What failed

With every cell extracted, `events` at tt read a baseline sag of 5.74 mV on the first cut of the
restorer and 7.15 mV on its compacted redraw, against the project's 2 mV and 1.37 mV with the
restorer as its schematic (every other cell extracted). The timing baseline stepped down a little
at every large event of the train.

### Cause

The integrator pair runs at 4.5 nA a side. A large event drives the preamplifier into saturation
and one integrator gate up by a few hundred millivolts, and the common source `tail2` follows it.
The charge of `tail2`'s capacitance then flows through the one side that is on, and the
integrator keeps it on its 20 pF as a correction step. On the way back both sides are off until
the 9 nA tail has discharged the node, so nothing cancels it. We found the node by removing the
extracted capacitors of groups of nets from a copy of the merged netlist, one `events` run at tt
each:

| capacitors removed | sag (mV) |
|---|---|
| none (compacted redraw) | 7.15 |
| every capacitor between signal nets | 4.86 |
| those, and every capacitor on tail2, dc and dd | 1.50 |
| those, and every capacitor on nc and vc | 4.78 |
| those, and every capacitor on the preamplifier's nets | 5.04 |
| every capacitor of the cell | 1.33 |

With `tail2`'s tracks running to a spine at the far side of the cell it carried 127 fF of wiring.
On the layout of the second attempt below (3.77 mV), removing only the capacitors of `dc` and `dd`,
the cascode sources, gave 3.42 mV, and removing only those of `tail2` gave 1.81 mV.

### Attempts

| layout | tail2 wiring (fF) | sag (mV) |
|---|---|---|
| compacted redraw | 127 | 7.15 |
| tail devices moved from the bias row into the integrator row, beside the pair | 48 | 3.44 |
| the same with the drain tracks ordered beside their own gates | 54 | 3.77 |
| the pair's four sources strapped on Metal2 across the gaps, one drop for tail2 | 37 | 2.88 |
| the pair's drain stripes and the tail devices' bands only as long as their drops need | 29 | 2.65 |

The row stays open at 2.65 mV (`signoff/pending`). What is left on `tail2` is mostly the source
stripes over the four 16 um long devices of the common-centroid pair. A smaller swing of the
integrator gates during an event, or a pair with shorter devices, would be the next levers; both
change the circuit and every restorer row with it.
