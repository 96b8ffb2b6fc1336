# Timing peak lost to the restorer's output

## What failed

With the first restorer and pedestal in place, the 100 fC peak at the timing TIA output fell from
18.3 mV to 17.3 mV at ss_hot (5.5%) and the SNR from 21.4 dB to 20.9 dB, although the rms noise
hardly changed. The loss was not from the baseline level: the channel without either block, held
at the same 700 mV baseline by an ideal current, gave 18.3 mV.

## Cause

The timing input swings by about 8 mV in a 100 fC pulse, because the single-stage TIA has little
loop gain at 10 MHz. Every current source on that node takes part of the signal through its output
conductance and drain capacitance. Removing the restorer's two output devices alone restored the
peak to 18.3 mV; the pedestal's output pair cost about 1.5%. Short devices made it worse, not
better: the conductance, not the capacitance, dominated (about 3 uS for a 10 um / 1 um sink).

## Fix

The restorer's sink is cascoded (20 um / 0.5 um cascode on a gate 0.3 V above a replica diode),
and its steady source is a 2 um long device. The pedestal's output pair uses 2 um long devices.
The peak at ss_hot came back to 17.7 mV and the SNR to 20.96 dB (schematic, `signoff sim ... snr`);
the remaining loss is the added noise of the two blocks, about 5% of the output noise power.

The restorer's output has since changed to a steered PMOS source against a fixed, cascoded sink
(design note on the timing restorer). In the restorer's block stand-in it presents 1.7 uS to 2.2 uS
and about 90 fF to the timing input, against 2.6 uS to 8.5 uS and 191 fF to 343 fF before.
