import math
import os
import pathlib
import re
import subprocess

import numpy as np

from ladrem.convert import SEN_TIME
from ladrem.waveforms import MeasurementError, crossings, first_crossing, read

ROOT = pathlib.Path(__file__).resolve().parent.parent
ANALOG = ROOT / "spice" / "ladrem_analog.spice"

SWEEP = (-40, 120, 5)  # C, first, last and step of the DC sweep
RAMP_HELD = 0.2  # V, RAMP during the DC sweep, the middle of the ramp
LEAKAGE_TEMPERATURES = (80, 120)  # C
BENCH_TEMPERATURES = (-40, 27, 120)  # C
SLOPES = {"nominal": 1, "half": 2}  # ramp capacitor units on RAMP
TRIP_SPAN = 20e-3  # V, either side of VTH
TRIP_STEPS = 14  # bisections, 2.4 uV
RAMP_FIT_FROM = 0.1  # share of V_PTAT where the ramp fit starts
SLOPE_WINDOW = 2e-6  # s, before a crossing

# Each line of an ngspice log that voids the run.
FAILURES = re.compile(r"(?im)^.*(\berror\b|timestep too small|simulation\(s\) aborted|singular matrix"
                      r"|could not find|unknown (subckt|model|device)|no such vector).*$")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


# NGSPICE
def environment():
    """The corner that signoff gives to a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if name not in os.environ]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} not set")
    try:
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise MeasurementError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return {"folder": folder, "header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": vdd, "temp": temp, "corner": os.environ.get("SIGNOFF_CORNER", "")}


def log_failure(log):
    """The first line of an ngspice log that reports a failure, or None."""
    found = FAILURES.search(log)
    return found.group(0).strip() if found else None


def simulate(folder, name, text):
    """Writes NAME.sp into folder, runs ngspice on it and keeps its log as NAME.log."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode:
        raise MeasurementError(f"ngspice exited with {done.returncode} on {name}, see {folder / name}.log")
    if failure := log_failure(log):
        raise MeasurementError(f"ngspice failed on {name} ({failure}), see {folder / name}.log")
    return log


def preamble(title, setup):
    return f"""* {title}
.include {setup['header']}
.include {setup['netlist']}
.include {ANALOG}
"""


# DC TEMPERATURE SWEEP
# The core with its real loads: I_REF into a source at the middle of the ramp, the comparator
# on IBCMP, and tap_select between the taps and the comparator's VTH input.
def dc_deck(setup):
    first, last, step = SWEEP
    return preamble("model block bench: DC temperature sweep of the core", setup) + f"""
vdda VDDA 0 {setup['vdd']}
ven EN 0 {setup['vdd']}
venb ENB 0 0
vrst RST 0 0
vhalf HALF 0 0

xcore VDDA 0 EN ENB RST RAMP VPTAT VHALF IBCMP VGS VGS ladrem_core
vramp RAMP 0 {RAMP_HELD}
xtap VDDA 0 HALF VPTAT VHALF VTH tap_select
xcmp VDDA 0 EN ENB IBCMP VTH RAMP CMP comparator

.control
save VPTAT VHALF vramp#branch
dc temp {first} {last} {step}
let vptat = v(VPTAT)
let vhalf = v(VHALF)
let iref = i(vramp)
set wr_singlescale
set wr_vecnames
wrdata model_dc.txt vptat vhalf iref
.endc
.end
"""


def read_dc(path):
    """Temperature, V_PTAT, V_HALF and I_REF of the sweep, refusing a dead point or a gap."""
    columns = read(path, ["vptat", "vhalf", "iref"])
    temperature = columns["scale"]
    first, last, step = SWEEP
    expected = np.arange(first, last + step / 2, step)
    if len(temperature) != len(expected) or not np.allclose(temperature, expected, atol=1e-6):
        raise MeasurementError(f"{path} does not sweep {first} to {last} C in {step} C steps")
    vptat, vhalf, iref = columns["vptat"], columns["vhalf"], columns["iref"]
    if np.any(vptat < 0.1) or np.any(iref <= 0) or np.any(vhalf <= 0) or np.any(vhalf >= vptat):
        raise MeasurementError(f"{path} has a point where the core is dead or the taps are out of order")
    return {"temperature": temperature, "vptat": vptat, "vhalf": vhalf, "iref": iref}


# SWITCH LEAKAGE
# Two cores: one charges a ramp held at 0 V, where the reset and dump switches take nothing, and
# the other a ramp held at its own V_PTAT. The difference of the two currents is the switches'
# leakage, with the mirror's output conductance over that swing counted in.
def leakage_deck(setup):
    low, high = LEAKAGE_TEMPERATURES
    return preamble("model block bench: ramp switch leakage at V_PTAT", setup) + f"""
vdda VDDA 0 {setup['vdd']}
ven EN 0 {setup['vdd']}
venb ENB 0 0
vrst RST 0 0

xcore VDDA 0 EN ENB RST RAMP VPTAT VHALF IBCMP VGS VGS ladrem_core
eramp RAMP 0 VPTAT 0 1
vbias IBCMP 0 0.6

xreference VDDA 0 EN ENB RST RAMP0 VPTAT0 VHALF0 IBCMP0 VGS0 VGS0 ladrem_core
vzero RAMP0 0 0
vbias0 IBCMP0 0 0.6

.control
dc temp {low} {high} {high - low}
let ramp = i(eramp)
let copy = i(vzero)
set wr_singlescale
set wr_vecnames
wrdata model_leakage.txt ramp copy
.endc
.end
"""


def read_leakage(path):
    """Leakage at each temperature of the leakage bench, A."""
    columns = read(path, ["ramp", "copy"])
    temperature = columns["scale"]
    if len(temperature) != len(LEAKAGE_TEMPERATURES) or not np.allclose(temperature, LEAKAGE_TEMPERATURES):
        raise MeasurementError(f"{path} does not hold the leakage at {LEAKAGE_TEMPERATURES} C")
    if np.any(columns["copy"] <= 0):
        raise MeasurementError(f"{path} has no current in the copy")
    return dict(zip(LEAKAGE_TEMPERATURES, (columns["copy"] - columns["ramp"]).tolist()))


# RAMP
# The core charges the ramp capacitor with the comparator's RAMP input and the latch behind it
# as loads. EN, ENB and RST come through kit buffers; RST falls after the SEN time.
def ramp_deck(setup, temperature, stop):
    vdd = setup["vdd"]
    return preamble(f"model block bench: ramp at {temperature} C", setup) + f"""
vdda VDDA 0 {vdd}
vdrv VDRV 0 {vdd}

ven_c en_c 0 pwl(0 0 0.5u 0 0.501u {vdd})
venb_c enb_c 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
vrst_c rst_c 0 pwl(0 {vdd} 20.5u {vdd} 20.501u 0)
vlow low_c 0 0
xben en_c 0 0 VDRV VDRV EN sky130_fd_sc_hd__buf_2
xbenb enb_c 0 0 VDRV VDRV ENB sky130_fd_sc_hd__buf_2
xbrst rst_c 0 0 VDRV VDRV RST sky130_fd_sc_hd__buf_2
xbhalf low_c 0 0 VDRV VDRV HALF sky130_fd_sc_hd__buf_2
xbsen low_c 0 0 VDRV VDRV SEN sky130_fd_sc_hd__buf_2

xcore VDDA 0 EN ENB RST RAMP VPTAT VHALF IBCMP VGS VGS ladrem_core
xcap RAMP 0 ramp_cap
xtap VDDA 0 HALF VPTAT VHALF VTH tap_select
xcmp VDDA 0 EN ENB IBCMP VTH RAMP CMP comparator
xlatch VDDA 0 SEN CMP SEN LATCH_EN LATCH_ENB LATCH_RST enable_latch

.save v(RST) v(RAMP) v(VPTAT)
.control
set temp = {temperature}
set wr_singlescale
set wr_vecnames
tran 50n {stop:.4g}
wrdata model_ramp_{temperature}.txt v(RST) v(RAMP) v(VPTAT)
.endc
.end
"""


def read_ramp(path, vdd):
    columns = read(path, ["v(rst)", "v(ramp)", "v(vptat)"])
    try:
        return ramp_segment(columns, vdd)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


def ramp_segment(columns, vdd):
    """The ramp from RST falling up to its crossing of V_PTAT, with time since RST fell.

    V_PTAT is read where the ramp meets it, because the edge of RST kicks it by a few millivolts
    and it recovers over the first microseconds of the ramp.
    """
    time, ramp = columns["scale"], columns["v(ramp)"]
    start = first_crossing(time, columns["v(rst)"], vdd / 2, "fall", what="RST")
    top = first_crossing(time, ramp - columns["v(vptat)"], 0.0, "rise", after=start, what="RAMP against V_PTAT")
    vptat = float(np.interp(top, time, columns["v(vptat)"]))
    inside = (time > start) & (time <= top) & (ramp >= RAMP_FIT_FROM * vptat)
    if inside.sum() < 20:
        raise MeasurementError("too few points on the ramp")
    if np.any(np.diff(ramp[inside]) <= 0):
        raise MeasurementError("the ramp does not rise throughout")
    return {"time": time[inside] - start, "ramp": ramp[inside], "vptat": vptat}


# COMPARATOR DC TRIP POINT
# EN, ENB and RST come through kit buffers and hold the core on with the ramp released, so I_REF
# runs into the source that sets RAMP through 1 kOhm. The latch loads CMP with its outputs free.
# A DC sweep through the trip needs gmin stepping at every point and takes most of an hour, so
# the trip is found by bisection on single operating points.
def trip_deck(setup):
    vdd = setup["vdd"]
    return preamble("model block bench: comparator trip point", setup) + f"""
vdda VDDA 0 {vdd}
vdrv VDRV 0 {vdd}

ven_c en_c 0 {vdd}
venb_c enb_c 0 0
vhalf_c half_c 0 0
xben en_c 0 0 VDRV VDRV EN sky130_fd_sc_hd__buf_2
xbenb enb_c 0 0 VDRV VDRV ENB sky130_fd_sc_hd__buf_2
xbrst enb_c 0 0 VDRV VDRV RST sky130_fd_sc_hd__buf_2
xbhalf half_c 0 0 VDRV VDRV HALF sky130_fd_sc_hd__buf_2
xbsen enb_c 0 0 VDRV VDRV SEN sky130_fd_sc_hd__buf_2

xcore VDDA 0 EN ENB RST RAMP VPTAT VHALF IBCMP VGS VGS ladrem_core
xcap RAMP 0 ramp_cap
rsource RAMP RAMP_SOURCE 1k
vramp RAMP_SOURCE 0 0
xtap VDDA 0 HALF VPTAT VHALF VTH tap_select
xcmp VDDA 0 EN ENB IBCMP VTH RAMP CMP comparator
xlatch VDDA 0 SEN CMP SEN LATCH_EN LATCH_ENB LATCH_RST enable_latch

.control
set temp = {setup['temp']}
foreach tap full half
  strcmp other $tap full
  if $other = 0
    alter vhalf_c dc = 0
  else
    alter vhalf_c dc = {vdd}
  end

  * BRACKET
  * Vectors belong to the plot of the analysis that made them, so values are carried from
  * one operating point to the next in variables.
  op
  let edge = v(VTH) - {TRIP_SPAN}
  set low = $&edge
  let edge = v(VTH) + {TRIP_SPAN}
  set high = $&edge
  alter vramp dc = $low
  op
  let output = v(CMP)
  set below = $&output
  alter vramp dc = $high
  op
  let output = v(CMP)
  set above = $&output

  * BISECTION
  repeat {TRIP_STEPS}
    let middle = ($low + $high) / 2
    set middle = $&middle
    alter vramp dc = $middle
    op
    let output = v(CMP)
    if output > {vdd / 2}
      set high = $middle
    else
      set low = $middle
    end
  end
  let ramp = v(RAMP)
  let vth = v(VTH)
  echo "$tap: below = $below above = $above ramp = $&ramp vth = $&vth" >> model_trip.txt
end
.endc
.end
"""


def read_trip(path, vdd):
    """RAMP less VTH at the trip of each tap, refusing a bracket that CMP does not cross."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(full|half):((?:\s+\w+ = \S+)+)\s*", line)
        if not match or match.group(1) in found:
            raise MeasurementError(f"{path} has a line that is not one tap's trip: {line!r}")
        try:
            found[match.group(1)] = {name: float(value)
                                     for name, value in re.findall(r"(\w+) = (\S+)", match.group(2))}
        except ValueError:
            raise MeasurementError(f"{path} has a value that is not a number: {line!r}") from None
    offsets = {}
    for tap in ("full", "half"):
        values = found.get(tap)
        if values is None or set(values) != {"below", "above", "ramp", "vth"}:
            raise MeasurementError(f"{path} lacks the trip of the {tap} tap")
        if not all(math.isfinite(value) for value in values.values()):
            raise MeasurementError(f"{path} holds a value that is not finite")
        if not (values["below"] < vdd / 2 < values["above"]):
            raise MeasurementError(f"{path}: CMP does not go from low to high across the {tap} bracket")
        offsets[tap] = values["ramp"] - values["vth"]
    return offsets


# COMPARATOR ON REAL RAMPS
# A calibration pair of the whole macro, the V_PTAT/2 conversion and then the V_PTAT one, with
# one or two ramp capacitor units on RAMP. The latch drives the core and CMP resets it, so each
# conversion ends as in the sensor. SEN, HALF and CLR come through kit buffers.
def pair_deck(setup, temperature, units, second, stop):
    vdd = setup["vdd"]
    capacitors = "\n".join(f"xcap{unit} RAMP 0 ramp_cap" for unit in range(1, units + 1))
    return preamble(f"model block bench: comparator on a ramp of {units} capacitor units at {temperature} C",
                    setup) + f"""
vdda VDDA 0 {vdd}
vdrv VDRV 0 {vdd}

vsen sen_c 0 pwl(0 0 0.5u 0 0.501u {vdd} {0.5e-6 + SEN_TIME:.7g} {vdd} {0.501e-6 + SEN_TIME:.7g} 0 {second:.4g} 0
+ {second + 1e-9:.4g} {vdd} {second + SEN_TIME:.4g} {vdd} {second + SEN_TIME + 1e-9:.4g} 0)
vhalf half_c 0 pwl(0 {vdd} {second - 2e-6:.4g} {vdd} {second - 1.999e-6:.4g} 0)
vclr clr_c 0 0
xbsen sen_c 0 0 VDRV VDRV SEN sky130_fd_sc_hd__buf_2
xbhalf half_c 0 0 VDRV VDRV HALF sky130_fd_sc_hd__buf_2
xbclr clr_c 0 0 VDRV VDRV CLR sky130_fd_sc_hd__buf_2

xcore VDDA 0 EN ENB RST RAMP VPTAT VHALF IBCMP VGS VGS ladrem_core
{capacitors}
xtap VDDA 0 HALF VPTAT VHALF VTH tap_select
xcmp VDDA 0 EN ENB IBCMP VTH RAMP CMP comparator
xlatch VDDA 0 SEN CMP CLR EN ENB RST enable_latch
cen EN 0 5f

.save v(SEN) v(EN) v(RAMP) v(VTH)
.control
set temp = {temperature}
set wr_singlescale
set wr_vecnames
tran 20n {stop:.4g}
wrdata model_pair_{temperature}_{units}.txt v(SEN) v(EN) v(RAMP) v(VTH)
.endc
.end
"""


def slope_at(time, value, when):
    """The slope of a straight fit over SLOPE_WINDOW up to a time, which ends before the ramp's reset."""
    window = (time >= when - SLOPE_WINDOW) & (time <= when)
    if window.sum() < 5:
        raise MeasurementError(f"too few points to take the slope at {when:g} s")
    return float(np.polyfit(time[window] - when, value[window], 1)[0])


def read_pair(path, vdd, offset):
    columns = read(path, ["v(sen)", "v(en)", "v(ramp)", "v(vth)"])
    try:
        return pair_delays(columns, vdd, offset)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


def pair_delays(columns, vdd, offset):
    """For each conversion, the time from RAMP passing VTH plus the comparator's offset to EN
    falling, the time from SEN falling to that crossing, and the ramp's slope and VTH there."""
    time, level = columns["scale"], vdd / 2
    sen_rises = crossings(time, columns["v(sen)"], level, "rise")
    if len(sen_rises) != 2:
        raise MeasurementError(f"expected two SEN pulses, found {len(sen_rises)}")
    result = {}
    for tap, after, before in (("half", 0.0, sen_rises[1]), ("full", sen_rises[1], math.inf)):
        sen_fall = first_crossing(time, columns["v(sen)"], level, "fall", after=after, what="SEN")
        en_fall = first_crossing(time, columns["v(en)"], level, "fall", after=sen_fall, before=before, what="EN")
        crossing = first_crossing(time, columns["v(ramp)"] - columns["v(vth)"] - offset, 0.0, "rise", after=sen_fall,
                                  before=en_fall, what="RAMP against VTH and the offset")
        slope = slope_at(time, columns["v(ramp)"], crossing)
        if slope <= 0:
            raise MeasurementError(f"RAMP does not rise at the {tap} crossing")
        result[tap] = {"delay": en_fall - crossing, "slope": slope, "start": crossing - sen_fall,
                       "vth": float(np.interp(crossing, time, columns["v(vth)"]))}
    return result
