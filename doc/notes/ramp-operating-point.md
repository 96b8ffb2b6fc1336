# Ramp bench start at the top trim end

## What failed

After the mirror servo was enlarged, the whole sign-off run reported one real comparator fire in
`ramp` at tt and at ss_cold, both at the top trim end (2.10 V to 2.20 V), with the highest timing
output 95 mV to 134 mV above the threshold.

## Cause

The fire was at the first sample of the ramp record. The operating point before the ramp had not
converged (gmin and source stepping both failed), so ngspice fell back to a transient start. That
start left the servo's gate line `vcnd` at 641 mV against its settled 660 mV, and the timing
output took about 10 us to come down from 815 mV. During the ramp itself the output stayed
within 12 mV of its baseline.

## Fix

The ramp deck adds 1 TOhm shunts (`rshunt=1e12`), as the noise benches already do. The operating
point then converges by gmin stepping, the top end shows no comparator fire at tt, and the margin
to the threshold is 4.4 mV. The shunts carry 2 pA at 2 V, far below any current in the channel.

## Second attempt

The next whole run still showed the fallback once, at the top end of mismatch sample 5 at tt,
with the same single fire at the first sample. The shunts help the operating point but do not
guarantee it, so the ramp now holds the trim for 30 us and starts its record at 25 us. The servo
settles in about 10 us from such a start, and the count still includes a comparator that is high
at the first recorded sample.
