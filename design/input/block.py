#!/usr/bin/env python3
"""Input stage at block level: bias, aux_amp and rgc with stand-in loads and the sensor model."""

import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kiesipm import ngspice  # noqa: E402

CELLS = ["bias", "aux_amp", "rgc"]


def cells_folder():
    """Cell variants can be tried from another folder named in INPUT_CELLS."""
    return pathlib.Path(os.environ.get("INPUT_CELLS", ROOT / "cells"))


def netlist(corner, vtrim, sensor_pf=320, aux_out="gate"):
    cells = cells_folder()
    includes = "\n".join(f".include {cells}/{cell}.spice" for cell in CELLS)
    return f"""{ngspice.header(corner)}
{includes}
.include {ROOT}/benches/sensor.spice

* SUPPLIES
Vsup33 vdd33 0 {{vdd33}}
Vsup12 vdd12 0 {{vdd}}
Vground vss 0 0
Ibias_hv 0 ibias_hv 20u
Ibias_lv 0 ibias_lv 10u
Vtrim_src vtrim_s 0 {vtrim}
Rtrim vtrim_s vtrim 1k
Ctrim vtrim 0 10p

* SENSOR
Vcathode cathode 0 0
Rs in junction 2
Cd junction cathode {sensor_pf}p

* INPUT STAGE
Xbias ibias_hv ibias_lv vbp vbpc vac ib_mirhv ib_tt ib_te ib_ct ib_ce ib_rs ib_pd vdd33 vdd12 vss bias
Vprobe_aux vdd33 vdd33_aux 0
Xaux vtrim in {aux_out} vdd33_aux vss aux_amp
Xrgc in gate drain tin eac vbp vbpc vdd33 vss rgc

* LOADS
.include {ROOT}/cells/mirror.spice
Xmirror drain tcopy eac ein ib_mirhv vac vss mirror
Vtcopy tcopy tin 0
Vein ein 0 0.3
Vtin tin 0 0.7
Vtt ib_tt 0 0.5
Vte ib_te 0 0.5
Vct ib_ct 0 0.5
Vce ib_ce 0 0.5
"""


OP_PRINT = ["v(in)", "v(gate)", "v(drain)", "v(vbp)", "v(vbpc)", "v(vac)", "v(xrgc.ib_mid)",
            "v(xaux.vbn)", "v(xaux.vbp)", "v(xaux.vbnc)", "v(xaux.vbpc)", "v(xaux.fold_n)", "v(xaux.sink_n)",
            "v(xaux.tail)", "v(xaux.diode)",
            "v(eac)", "v(ib_mirhv)", "i(vprobe_aux)", "i(vsup33)", "i(vsup12)", "i(vtin)", "i(vtcopy)", "i(vtt)"]
DEVICES = {"xrgc.xm1": "pmos", "xrgc.xmib_src": "pmos", "xrgc.xmib_cas": "pmos", "xrgc.xmsub_src": "pmos",
           "xrgc.xmsub_cas": "pmos", "xrgc.xmie_src": "pmos", "xaux.xmin_n0": "nmos", "xaux.xmtail": "nmos",
           "xaux.xmsrc_n": "pmos", "xaux.xmcas_n": "pmos", "xaux.xmncas_n": "nmos", "xaux.xmsink_n": "nmos",
           "xaux.xmcore_n1": "nmos", "xbias.xmvac_follow": "pmos", "xaux.xmsu_inject": "nmos"}
for device, kind in DEVICES.items():
    for quantity in ("ids", "gm", "vds", "vdss"):
        OP_PRINT.append(f"@n.{device}.nsg13_hv_{kind}[{quantity}]")


def op_deck(corner, vtrim, sensor_pf):
    return f"""input stage operating point
{netlist(corner, vtrim, sensor_pf)}
.control
save all {' '.join(name for name in OP_PRINT if name.startswith('@'))}
op
{chr(10).join('print ' + name for name in OP_PRINT)}
.endc
.end
"""


def loop_deck(corner, vtrim, sensor_pf):
    """Tian's double injection at the aux output, with both halves of the loop loaded."""
    return f"""input stage loop gain
{netlist(corner, vtrim, sensor_pf, aux_out="gate_x")}
Vmeter gate_x gate_n 0
Iinject 0 gate_n dc 0 ac 0
Vinject gate_n gate dc 0 ac 1
.control
save v(gate_x) v(gate) i(vmeter) i(vinject)
ac dec 40 100k 1g
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 40 100k 1g
let tv = -ac1.v(gate_x) / ac1.v(gate)
let ti = -ac2.i(vmeter) / ac2.i(vinject)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180 + cph(loop) * 180 / pi
meas ac crossover when loop_db = 0
meas ac margin find loop_phase when loop_db = 0
meas ac gain_1mhz find loop_db at = 1e6
wrdata loop.txt loop_db loop_phase
.endc
.end
"""


def aux_deck(corner, vtrim, sensor_pf):
    """Aux amplifier open loop: a 1 F capacitor holds the input node at AC, M1 stays as the load."""
    deck = netlist(corner, vtrim, sensor_pf)
    deck = deck.replace("Rs in junction 2", "Rs in junction 2\nCground in 0 1")
    deck = deck.replace(f"Vtrim_src vtrim_s 0 {vtrim}", f"Vtrim_src vtrim_s 0 dc {vtrim} ac 1")
    deck = deck.replace("Rtrim vtrim_s vtrim 1k", "Rtrim vtrim_s vtrim 1")
    return f"""aux amplifier open loop
{deck}
.control
save v(gate) v(in)
ac dec 40 100k 1g
let aux_db = db(v(gate))
let aux_phase = cph(v(gate)) * 180 / pi
meas ac flat_db find aux_db at = 20e6
meas ac phase_20mhz find aux_phase at = 20e6
meas ac phase_50mhz find aux_phase at = 50e6
meas ac dc_db find aux_db at = 100e3
meas ac unity when aux_db = 0
wrdata aux.txt aux_db aux_phase
.endc
.end
"""


def zin_deck(corner, vtrim, sensor_pf):
    """Channel-side input impedance, read across the sensor's series resistor."""
    return f"""input impedance
{netlist(corner, vtrim, sensor_pf)}
Itest 0 junction dc 0 ac 1
.control
save v(in) v(junction)
ac dec 50 1meg 25meg
let zin = mag(v(in) * 2 / (v(junction) - v(in)))
let zin_max = vecmax(zin)
print zin_max
.endc
.end
"""


def noise_deck(corner, vtrim, sensor_pf):
    """Aux amplifier input noise, with the input node held at AC as in the open-loop run."""
    body = aux_deck(corner, vtrim, sensor_pf)
    control = body.index(".control")
    return body[:control] + """.control
noise v(gate) vtrim_src dec 20 100k 100meg
setplot noise1
* 20 points a decade from 100 kHz: index 20 is 1 MHz, 46 is 20 MHz
let band = inoise_spectrum[20,46]
let vn_max = vecmax(band)
let vn_1mhz = inoise_spectrum[20]
let vn_20mhz = inoise_spectrum[46]
print vn_max vn_1mhz vn_20mhz
.endc
.end
"""


ANALYSES = {"op": op_deck, "loop": loop_deck, "zin": zin_deck, "aux": aux_deck, "noise": noise_deck}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("analysis", nargs="?", default="op", choices=ANALYSES)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vtrim", type=float, default=1.95)
    parser.add_argument("--sensor", type=float, default=320, help="sensor capacitance in pF")
    options = parser.parse_args()
    deck = ANALYSES[options.analysis](options.corner, options.vtrim, options.sensor)
    name = f"{cells_folder().name}_{options.corner}_{options.vtrim}_{options.sensor:g}p"
    log = ngspice.run(deck, ROOT / "build" / "input" / options.analysis / name)
    for line in log.splitlines():
        if " = " in line:
            print(line)


if __name__ == "__main__":
    main()
