baseline: timing TIA output level at both ends of the trim range, no charge
.param vtrim=1.70 vth_t=0.75 vth_e=0.35
.include benches/board.spice
.include benches/sensor.spice
.include cells/channel.spice

.control
* The restorer holds the level, so the shift is small however much of its range the trim uses.
* Its correction at each end shows that use.
save xdut.tout

* LOW END
alter vtrim_src dc = 1.70
tran 10n 6u
meas tran level_low avg v(xdut.tout) from=5u to=6u
let level_170_mv = level_low * 1e3
set low_mv = $&level_170_mv
print level_170_mv
op
let restorer_170_ua = (@n.xdut.xrestorer.xms.nsg13_lv_pmos[ids] - @n.xdut.xrestorer.xmk.nsg13_lv_nmos[ids]) * 1e6
print restorer_170_ua

* HIGH END
alter vtrim_src dc = 2.20
tran 10n 6u
meas tran level_high avg v(xdut.tout) from=5u to=6u
let level_220_mv = level_high * 1e3
set high_mv = $&level_220_mv
print level_220_mv
op
let restorer_220_ua = (@n.xdut.xrestorer.xms.nsg13_lv_pmos[ids] - @n.xdut.xrestorer.xmk.nsg13_lv_nmos[ids]) * 1e6
print restorer_220_ua

let shift_mv = abs($high_mv - $low_mv)
print shift_mv
.endc
.end
