import os
import pathlib
import sys

import numpy as np

from ladrem.waveforms import MeasurementError, first_crossing, load_named, report, value_at

SUPPLY_POINT = 0.9  # of the final VDDA
VPTAT_BAND = 0.01
IREF_BAND = 1e-4
VPTAT_ALIVE = 0.2  # V
IDLE_FRACTION = 0.1  # of the running V_PTAT
# A waveform must hold inside its band this long before its window ends, or the window is too
# short to tell a settled value from a slow drift.
HOLD = 20e-6
# Running and idle values are read this long before an EN edge, because the switches begin to
# act before EN reaches VDDA/2.
END_GUARD = 0.1e-6

COLUMNS = {"supply": "v(vdda)", "enable": "v(en)", "vptat": "v(vptat)", "iref": "i(vramp)"}


def settle_time(time, value, start, stop, band, what="signal"):
    """Time from start until value stays within band (relative) of its value at stop."""
    if not start < stop:
        raise MeasurementError(f"the settling window {start:g} to {stop:g} s is empty")
    final = value_at(time, value, stop)
    limit = band * abs(final)
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    excess = np.abs(np.interp(t, time, value) - final) - limit
    outside = np.nonzero(excess > 0)[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    t0, t1 = t[last], t[last + 1]
    e0, e1 = excess[last], excess[last + 1]
    settled = t0 + e0 * (t1 - t0) / (e0 - e1)
    if stop - settled < HOLD:
        raise MeasurementError(f"{what} has not settled {HOLD * 1e6:g} us before {stop:g} s")
    return float(settled - start)


def events(wave):
    """VDDA at 90%, EN falling and EN rising, with the final VDDA."""
    time, supply, enable = wave["time"], wave["supply"], wave["enable"]
    final = float(supply[-1])
    if final <= 0:
        raise MeasurementError("VDDA never rises")
    supply_up = first_crossing(time, supply, SUPPLY_POINT * final, "rise", what="VDDA")
    if value_at(time, enable, supply_up) < final / 2:
        raise MeasurementError("EN is low when VDDA reaches 90%")
    enable_off = first_crossing(time, enable, final / 2, "fall", after=supply_up, what="EN")
    enable_on = first_crossing(time, enable, final / 2, "rise", after=enable_off, what="EN")
    return {"vdd": final, "supply_up": supply_up, "enable_off": enable_off, "enable_on": enable_on}


def figures(wave):
    time, vptat, iref = wave["time"], wave["vptat"], wave["iref"]
    found = events(wave)
    ramp_end = found["enable_off"] - END_GUARD
    if not found["supply_up"] < ramp_end:
        raise MeasurementError("EN falls too soon after VDDA reaches 90%")

    # START UNDER THE SUPPLY RAMP
    running = value_at(time, vptat, ramp_end)
    if running < VPTAT_ALIVE:
        raise MeasurementError(f"V_PTAT is {running:.4g} V at the end of the ramp phase: the PTAT generator did not start")
    settle = settle_time(time, vptat, found["supply_up"], ramp_end, VPTAT_BAND, "V_PTAT after the ramp")

    # WAKE AFTER THE ENABLE CYCLE
    idle = value_at(time, vptat, found["enable_on"] - END_GUARD)
    if idle > IDLE_FRACTION * running:
        raise MeasurementError(f"V_PTAT is still {idle:.4g} V when EN rises: the core never went idle")
    stop = float(time[-1])
    awake = value_at(time, vptat, stop)
    if awake < VPTAT_ALIVE:
        raise MeasurementError(f"V_PTAT is {awake:.4g} V at the end of the run: the PTAT generator did not restart")
    if abs(awake - running) > VPTAT_BAND * running:
        raise MeasurementError(f"V_PTAT ends at {awake:.5g} V after the wake and {running:.5g} V after the ramp")
    current = value_at(time, iref, stop)
    if current <= 0:
        raise MeasurementError("I_REF does not flow into RAMP")
    if abs(current - value_at(time, iref, ramp_end)) > IREF_BAND * current:
        raise MeasurementError("I_REF differs by more than its band between the ends of the two phases, so a phase is too short")
    wake = settle_time(time, vptat, found["enable_on"], stop, VPTAT_BAND, "V_PTAT after the wake")
    wake_iref = settle_time(time, iref, found["enable_on"], stop, IREF_BAND, "I_REF after the wake")

    return {
        "settle_us": settle * 1e6,
        "wake_us": wake * 1e6,
        "wake_iref_us": wake_iref * 1e6,
        "vptat_v": running,
        "iref_na": current * 1e9,
    }


def load(path):
    return load_named(path, COLUMNS)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    report(figures(load(folder / "startup.txt")))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"startup: {error}")
