* SiPM bench model: 3x3 mm2 sensor, anode on the channel input

.subckt sipm anode cathode junction
Rs anode junction 2
Cd junction cathode 320p
.ends sipm

* One charge pulse of q coulomb starting at t0, 1 ns rise and 40 ns decay, flowing into the anode.
* Connect as: Xname cathode junction charge q=... t0=...
.subckt charge from to q=1p t0=1u
B1 from to I = {q}/(40n-1n)*(exp(-max(time-{t0},0)/40n)-exp(-max(time-{t0},0)/1n))
* A B source registers no breakpoint, so a long step could cross the pulse's start and stall the
* solver. The corner of this PWL puts a time point exactly there.
Vstart start 0 pwl(0 0 {t0} 0 {t0+1n} 1)
.ends charge
