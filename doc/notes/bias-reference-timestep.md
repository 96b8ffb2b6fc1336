# Event train stopped at the HV bias reference

## What failed

With the restorer, the pedestal and the extracted core in place, `events` at tt stopped at 46.5 us
with "timestep too small" and "trouble with node ibias_hv", and the same message once ended a
`startup` run at tt. `ibias_hv` is the bias cell's input, where the bench's 20 uA enters two
stacked HV diodes; it carried nothing but gate capacitance.

## Fix

1 pF of cap_cmim from each reference input (`ibias_hv`, `ibias_lv`) to ground. The event train
then ran to its end with no error and a baseline sag of 1.6 mV before its last dark pulse
(`signoff sim signoff/kiesipm.toml events --corner tt`). The capacitors also filter the bench
currents' noise, which is the reason they stay.
