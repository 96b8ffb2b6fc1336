rgc_loop: regulation loop gain broken at the gate of M1, 320 pF and 100 pF sensors
.param vtrim=1.95 vth_t=0.75 vth_e=0.35
.include benches/board.spice
.include benches/sensor.spice
.include cells/channel.spice

* CURRENT INJECTION
* Tian's method: the series voltage comes from the channel's gate probe, the shunt current goes in here.
Iinject 0 xdut.gate dc 0 ac 0

.control
save xdut.gate_aux xdut.gate v.xdut.vprobe_gate#branch
let count = 0

foreach sensor 320e-12 100e-12
  set worst = 1000
  alter @c.xsensor.cd[capacitance] = $sensor
  foreach trim 1.70 1.95 2.20
    alter vtrim_src dc = $trim

    * Voltage injection
    alter @v.xdut.vprobe_gate[acmag] = 1
    alter @iinject[acmag] = 0
    ac dec 40 100k 1g
    let tv = -v(xdut.gate_aux) / v(xdut.gate)
    set voltage_plot = $curplot

    * Current injection
    alter @v.xdut.vprobe_gate[acmag] = 0
    alter @iinject[acmag] = 1
    ac dec 40 100k 1g
    let driver = i(v.xdut.vprobe_gate)
    let ti = -driver / (driver + 1)

    let tv = {$voltage_plot}.tv
    let loop = (tv * ti - 1) / (tv + ti + 2)
    let loop_db = db(loop)
    let loop_phase = 180 + cph(loop) * 180 / pi
    meas ac crossover when loop_db = 0 fall=1
    meas ac margin find loop_phase when loop_db = 0 fall=1
    echo sensor $sensor F, trim $trim V: crossover $&crossover Hz, margin $&margin deg
    if margin < $worst
      set worst = $&margin
    end
    let const.count = const.count + 1
  end
  if $sensor > 200e-12
    set worst_320 = $worst
  else
    set worst_100 = $worst
  end
end

if const.count < 6
  let phase_margin_deg = -1
  let phase_margin_100p_deg = -1
else
  let phase_margin_deg = $worst_320
  let phase_margin_100p_deg = $worst_100
end
print phase_margin_deg
print phase_margin_100p_deg
.endc
.end
