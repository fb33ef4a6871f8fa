import math
import os
import pathlib
import sys

import numpy as np

from ladrem.waveforms import MeasurementError, crossings, first_crossing, load_named, mean_between, report, value_at

CLOCK_HZ = 20e6
SETTLE_CYCLES = 300  # the controller's SETTLE, SEN's high time
SEN_TIME = SETTLE_CYCLES / CLOCK_HZ
# With half-count steps, 2*q_half - q_full - q_code lies anywhere within one count, so a single
# conversion's code says no more of the analog error than this.
QUANTISATION_LSB = 1.0
# The code may differ from the analog error by the quantisation alone. The rest covers the bridge
# and buffer delays between the controller's clock edge and the analog SEN pin.
CONSISTENCY_LSB = QUANTISATION_LSB + 0.1
START_FIT_US = (2.0, 12.0)
IDLE_SETTLE_US = 5.0
IDLE_MINIMUM_US = 15.0
# Every bit has settled in the middle of the valid strobe. A temperature off the grid of
# sixteenths of a degree, or an alert between its levels, means that a bit was read as it switched.
BIT_TOLERANCE = 0.01

COLUMNS = {
    "sen": "v(sen)", "half": "v(half)", "en": "v(en)", "valid": "v(valid)", "ready": "v(ready)",
    "overrange": "v(ovr)", "cal_error": "v(calerr)", "code": "v(code)", "offset": "v(offset)",
    "temperature": "v(temperature)", "alert": "v(alert)", "supply": "i(vdda)", "ramp": "v(xdut.ramp)", "vptat": "v(xdut.vptat)", "vhalf": "v(xdut.vhalf)",
}


def conversions(wave, vdd):
    """SEN rise, SEN fall, EN fall and HALF of each conversion, in time order."""
    time, level = wave["time"], vdd / 2
    rises = crossings(time, wave["sen"], level, "rise")
    falls = crossings(time, wave["sen"], level, "fall")
    if len(rises) != 3 or len(falls) != 3:
        raise MeasurementError(f"expected three conversions, found {len(rises)} SEN rises and {len(falls)} falls")
    found = []
    for rise, fall in zip(rises, falls):
        if not rise < fall:
            raise MeasurementError("SEN falls before it rises")
        en_fall = first_crossing(time, wave["en"], level, "fall", after=fall, what="EN")
        half = value_at(time, wave["half"], fall) > level
        found.append({"sen_rise": rise, "sen_fall": fall, "en_fall": en_fall, "half": half})
    if [one["half"] for one in found] != [True, False, False]:
        raise MeasurementError("the conversions are not a V_PTAT/2 calibration, a V_PTAT calibration and a conversion")
    return found


def crossing_time(wave, conversion):
    """When RAMP passes the tap that the conversion aims at: V_PTAT/2 or V_PTAT."""
    target = wave["vhalf"] if conversion["half"] else wave["vptat"]
    return first_crossing(wave["time"], wave["ramp"] - target, 0.0, "rise", after=conversion["sen_fall"],
                          before=conversion["en_fall"], what="RAMP against its threshold")


def ramp_start(wave, conversion):
    """RAMP extrapolated back to SEN falling from a straight fit over its first microseconds."""
    start = conversion["sen_fall"]
    window = (wave["time"] > start + START_FIT_US[0] * 1e-6) & (wave["time"] < start + START_FIT_US[1] * 1e-6)
    if window.sum() < 5:
        raise MeasurementError("too few points on the ramp to fit its start")
    slope, offset = np.polyfit(wave["time"][window] - start, wave["ramp"][window], 1)
    if slope <= 0:
        raise MeasurementError("RAMP does not rise after SEN falls")
    return offset


def figures(wave, vdd):
    half, full, final = conversions(wave, vdd)
    counts = [(one["en_fall"] - one["sen_fall"]) * CLOCK_HZ for one in (half, full, final)]
    reference = (crossing_time(wave, final) - final["sen_fall"]) * CLOCK_HZ
    analog_error = counts[2] - (2 * counts[0] - counts[1]) - reference

    time, level = wave["time"], 0.5
    rises = crossings(time, wave["valid"], level, "rise")
    rises = rises[rises > final["en_fall"]]
    if not len(rises):
        raise MeasurementError("valid never rises after the conversion")
    # The code bits switch on the clock edge that raises valid, and the solver may step across
    # that edge, so the code is read in the middle of the strobe.
    strobe = (rises[0] + first_crossing(time, wave["valid"], level, "fall", after=rises[0], what="valid")) / 2
    for flag in ("overrange", "cal_error"):
        if value_at(time, wave[flag], strobe) > level:
            raise MeasurementError(f"the conversion ended with {flag} set")
    if value_at(time, wave["ready"], strobe) < level:
        raise MeasurementError("the conversion ended with ready low")
    code = value_at(time, wave["code"], strobe)
    offset = value_at(time, wave["offset"], strobe)
    reading = value_at(time, wave["temperature"], strobe)
    if abs(reading * 16 - round(reading * 16)) > BIT_TOLERANCE:
        raise MeasurementError(f"the temperature output reads {reading} C, which is not a whole number of sixteenths")
    alert = value_at(time, wave["alert"], strobe)
    if min(abs(alert), abs(alert - 1)) > BIT_TOLERANCE:
        raise MeasurementError(f"the alert output reads {alert}, neither low nor high")
    code_error = code - reference
    if abs(code_error - analog_error) > CONSISTENCY_LSB:
        raise MeasurementError(f"the code error {code_error:.3f} and the analog error {analog_error:.3f} differ by more than quantisation")

    active = mean_between(time, -wave["supply"], final["sen_rise"], final["en_fall"])
    energy = vdd * active * (final["en_fall"] - final["sen_rise"])
    idle_start = final["en_fall"] + IDLE_SETTLE_US * 1e-6
    if time[-1] - idle_start < IDLE_MINIMUM_US * 1e-6:
        raise MeasurementError("the run ends too soon after the conversion to measure the idle current")
    idle = mean_between(time, -wave["supply"], idle_start, time[-1])

    return {
        "error_lsb": math.copysign(abs(analog_error) + QUANTISATION_LSB, analog_error),
        "analog_error_lsb": analog_error,
        "code_error_lsb": code_error,
        "raw_error_lsb": code + offset - reference,
        "code_counts": code,
        "temperature_c": round(reading * 16) / 16,
        "alert": float(round(alert)),
        "offset_counts": offset,
        "reference_counts": reference,
        "supply_ua": active * 1e6,
        "energy_pj": energy * 1e12,
        "idle_na": idle * 1e9,
        "ramp_start_mv": ramp_start(wave, final) * 1e3,
    }


def load(path):
    return load_named(path, COLUMNS)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_VDD" not in os.environ:
        raise MeasurementError("SIGNOFF_VDD is not set")
    report(figures(load(folder / "convert.txt"), float(os.environ["SIGNOFF_VDD"])))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"convert: {error}")
