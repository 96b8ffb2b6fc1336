# Two kit rules that the sign-off's DRC does not flag

The kit's layout rules ask for two things that the DRC in `kiesipm_channel` and `kiesipm_core`
(the kit's KLayout decks) does not flag in these cells. The layout scripts meet both by drawing.
A KLayout script of the two rules as the kit words them, run by hand on the ten cells and kept
outside the project, found the two places below and none after the fixes.

## Latch-up ties in aux_amp (LU.b)

### What failed
LU.b asks that every part of N+ active outside an NWell lie within 20 um of a substrate tie. The
cascodes `Mncas_p` and `Mncas_n` at the right end of `aux_amp`'s NMOS row have 20 um fingers
(200 um in 10) standing 2.5 um above the row's tap strip, so their top 2.5 um lay beyond 20 um of
it. The first input-pair row's strip, 5.3 um above them, ended at x = 191 um, short of the
cascodes (204 um to 226 um).

### Cause
The kit's deck marks an N+ active only when no part of it comes within 20 um of a tie, so each
device passes as a whole however far its other end reaches.

### Fix
The first input-pair row's tap strip runs on to the end of the NMOS row. No size, port or area
changed; in the extraction the largest wiring capacitance to move is `tail` to `vss`, by 0.32 fF
of 365 fF, and no other moved by more than 0.1 fF. `signoff sim signoff/kiesipm.toml rgc_loop
--corner ss_cold` on the new extraction gave 66.636 deg of phase margin (66.64 deg in CI of
9354264).

## Wide-line space in comparator_t (M3.e)

### What failed
M3.e asks for 0.24 um beside a Metal3 line wider than 0.39 um over a parallel run of more than
1 um. The two ends of each bent load resistor (`rppd`, 2 um wide, one bend) lie 0.22 um apart,
and the script dropped to Metal3 over the full width of each end (1.96 um) and ran both drops
side by side, 18 um to 32 um, up to the row's tracks.

### Cause
The DRC that the sign-off runs reports nothing at these drops, so the 0.22 um of the resistor's
own ends was carried up into Metal3.

### Fix
Each Metal3 drop is drawn 0.05 um inside its end, 0.32 um from its neighbour; the ends' Metal2
pads, 0.6 um long, stay at the ends' width. In the extraction the wiring capacitance to
`vdd12` fell from 4.47 fF to 3.13 fF at `d1` and from 5.57 fF to 3.95 fF at `d2`; no other moved
by more than 0.07 fF.
