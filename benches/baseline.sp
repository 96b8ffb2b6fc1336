baseline: timing TIA output level at both ends of the trim range, no charge
.param vtrim=1.70 vth_t=0.75 vth_e=0.35
.include benches/board.spice
.include benches/sensor.spice
.include cells/channel.spice

.control
save xdut.tout

* LOW END
alter vtrim_src dc = 1.70
tran 10n 6u
meas tran level_low avg v(xdut.tout) from=5u to=6u
let level_170_mv = level_low * 1e3
set low_mv = $&level_170_mv
print level_170_mv

* HIGH END
alter vtrim_src dc = 2.20
tran 10n 6u
meas tran level_high avg v(xdut.tout) from=5u to=6u
let level_220_mv = level_high * 1e3
print level_220_mv

let shift_mv = abs(level_220_mv - $low_mv)
print shift_mv
.endc
.end
