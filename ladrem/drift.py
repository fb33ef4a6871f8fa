import itertools
import math
import os
import pathlib
import subprocess
import sys

from ladrem.convert import CLOCK_HZ, QUANTISATION_LSB, SEN_TIME
from ladrem.waveforms import MeasurementError, crossings, first_crossing, read, report

TEMPERATURES = (-40, 27, 120)
ROOT = pathlib.Path(__file__).resolve().parent.parent

# A calibration pair without the controller: the V_PTAT/2 conversion, then the V_PTAT one.
# SEN, HALF and CLR come through kit buffers from sources with 1 ns edges. The second SEN
# rises at 90 us, after the slowest V_PTAT/2 conversion (slow corner, 120 C) has ended.
DECK = """* calibration pair at {temp} C
.include {header}
.include {netlist}
.include {root}/spice/ladrem_analog.spice

* SUPPLIES
vdda VDDA 0 {vdd}
vdrv VDRV 0 {vdd}

* STIMULUS
vsen sen_c 0 pwl(0 0 0.5u 0 0.501u {vdd} {first_end:.7g} {vdd} {first_fall:.7g} 0 90u 0 90.001u {vdd}
+ {second_end:.7g} {vdd} {second_fall:.7g} 0)
vhalf half_c 0 pwl(0 {vdd} 88u {vdd} 88.001u 0)
vclr clr_c 0 0
xbsen sen_c 0 0 VDRV VDRV SEN sky130_fd_sc_hd__buf_2
xbhalf half_c 0 0 VDRV VDRV HALF sky130_fd_sc_hd__buf_2
xbclr clr_c 0 0 VDRV VDRV CLR sky130_fd_sc_hd__buf_2

* DUT
xdut VDDA 0 SEN HALF CLR EN ladrem_analog
cen EN 0 5f

.save v(SEN) v(EN) v(xdut.RAMP) v(xdut.VPTAT) v(xdut.VHALF)
.control
set temp = {temp}
set wr_singlescale
set wr_vecnames
tran 20n 220u
wrdata {output} v(SEN) v(EN) v(xdut.RAMP) v(xdut.VPTAT) v(xdut.VHALF)
.endc
.end
"""

COLUMNS = ("v(sen)", "v(en)", "v(xdut.ramp)", "v(xdut.vptat)", "v(xdut.vhalf)")


def pair(columns, vdd):
    """Unquantised counts of the two conversions and the count at the V_PTAT crossing."""
    time, level = columns["scale"], vdd / 2
    result = {}
    sen_rises = crossings(time, columns["v(sen)"], level, "rise")
    if len(sen_rises) != 2:
        raise MeasurementError(f"expected two SEN pulses, found {len(sen_rises)}")
    for name, after, before, target in (("half", 0.0, sen_rises[1], "v(xdut.vhalf)"), ("full", sen_rises[1], math.inf, "v(xdut.vptat)")):
        sen_fall = first_crossing(time, columns["v(sen)"], level, "fall", after=after, what="SEN")
        en_fall = first_crossing(time, columns["v(en)"], level, "fall", after=sen_fall, before=before, what="EN")
        crossing = first_crossing(time, columns["v(xdut.ramp)"] - columns[target], 0.0, "rise", after=sen_fall,
                                  before=en_fall, what="RAMP against its threshold")
        result[name] = (en_fall - sen_fall) * CLOCK_HZ
        result[f"{name}_reference"] = (crossing - sen_fall) * CLOCK_HZ
    result["offset"] = 2 * result["half"] - result["full"]
    return result


def worst(pairs):
    """The calibrated error of a conversion at every temperature with the offset taken at every other."""
    errors = {}
    for (calibrated_at, calibration), (converted_at, conversion) in itertools.product(pairs.items(), repeat=2):
        errors[(calibrated_at, converted_at)] = conversion["full"] - calibration["offset"] - conversion["full_reference"]
    key = max(errors, key=lambda key: abs(errors[key]))
    return key, errors[key]


def figures(pairs):
    offsets = [one["offset"] for one in pairs.values()]
    (calibrated_at, converted_at), error = worst(pairs)
    result = {f"offset_{name}_counts": pairs[temp]["offset"] for temp, name in zip(TEMPERATURES, ("cold", "room", "hot"))}
    result |= {
        "drift_lsb": max(offsets) - min(offsets),
        "analog_error_lsb": error,
        "error_lsb": math.copysign(abs(error) + QUANTISATION_LSB, error),
        "calibrated_at_c": calibrated_at,
        "converted_at_c": converted_at,
    }
    return result


def simulate(temp, folder, vdd):
    output = folder / f"drift_{temp}.txt"
    deck = folder / f"drift_{temp}.sp"
    deck.write_text(DECK.format(temp=temp, vdd=vdd, root=ROOT, output=output.name, header=os.environ["SIGNOFF_HEADER"],
                                netlist=os.environ["SIGNOFF_NETLIST"], first_end=0.5e-6 + SEN_TIME,
                                first_fall=0.501e-6 + SEN_TIME, second_end=90e-6 + SEN_TIME,
                                second_fall=90.001e-6 + SEN_TIME))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"drift_{temp}.log").write_text(log)
    if done.returncode or "Error" in log:
        raise MeasurementError(f"ngspice failed at {temp} C, see {folder}/drift_{temp}.log")
    return pair(read(output, COLUMNS), vdd)


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if name not in os.environ:
            raise MeasurementError(f"{name} is not set")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    report(figures({temp: simulate(temp, folder, vdd) for temp in TEMPERATURES}))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"drift: {error}")
