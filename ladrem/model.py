import sys

from ladrem import blocks, fit, model_run, trim
from ladrem.blocks import ROOT
from ladrem.convert import figures as convert_figures
from ladrem.convert import load as convert_load
from ladrem.convert import SEN_TIME
from ladrem.waveforms import MeasurementError, report

# The ramp bench runs for the SEN time plus this many times the ramp of a 32 pF capacitor, the
# largest that the ramp_cap corners give, so that it passes V_PTAT before its end.
RAMP_MARGIN = 1.25
LARGEST_RAMP_CAP = 32e-12
# The second pulse of a calibration pair waits for the predicted end of the first, and the run
# for that of the second, each with this share and 3 us to spare.
PAIR_MARGIN = 1.15
COSIM = ROOT / "build" / "cosim" / "ladrem_cosim.so"


# BLOCK BENCHES AND FIT
def pair_timing(parameters, temperature, units):
    """When the second SEN of a calibration pair rises and when the run stops, s."""
    full = float(fit.model_ramp_time(parameters, fit.vptat(parameters, temperature), temperature, units))
    second = 0.5e-6 + SEN_TIME + PAIR_MARGIN * full / 2 + 3e-6
    return second, second + SEN_TIME + PAIR_MARGIN * full + 3e-6


def characterise(setup):
    """Runs the block benches at the corner and fits every parameter of the model."""
    folder, vdd = setup["folder"], setup["vdd"]
    info = {}

    blocks.simulate(folder, "model_dc", blocks.dc_deck(setup))
    parameters, found = fit.references(blocks.read_dc(folder / "model_dc.txt"), blocks.RAMP_HELD)
    info |= found

    blocks.simulate(folder, "model_leakage", blocks.leakage_deck(setup))
    parameters |= fit.leakage_fit(blocks.read_leakage(folder / "model_leakage.txt"))

    ramps = []
    for temperature in blocks.BENCH_TEMPERATURES:
        longest = LARGEST_RAMP_CAP * fit.vptat(parameters, temperature) / fit.iref(parameters, temperature)
        stop = 0.5e-6 + SEN_TIME + RAMP_MARGIN * float(longest)
        blocks.simulate(folder, f"model_ramp_{temperature}", blocks.ramp_deck(setup, temperature, stop))
        ramp = blocks.read_ramp(folder / f"model_ramp_{temperature}.txt", vdd)
        ramps.append((temperature, ramp["time"], ramp["ramp"]))
    found_ramp, found = fit.ramp_fit(ramps, parameters, blocks.RAMP_HELD)
    parameters = fit.held_to_zero(parameters | found_ramp, blocks.RAMP_HELD)
    info |= found

    (folder / "model_trip.txt").unlink(missing_ok=True)
    blocks.simulate(folder, "model_trip", blocks.trip_deck(setup))
    offsets = blocks.read_trip(folder / "model_trip.txt", vdd)
    parameters["OFFSET"] = (offsets["full"] + offsets["half"]) / 2
    info |= {f"trip_offset_{tap}_mv": offset * 1e3 for tap, offset in offsets.items()}

    # The delay runs from RAMP passing VTH plus the offset to EN falling. VTH is read where the
    # ramp passes it, and its rise over the DC tap gives DRAG.
    points = []
    for temperature in blocks.BENCH_TEMPERATURES:
        for slope, units in blocks.SLOPES.items():
            name = f"model_pair_{temperature}_{units}"
            second, stop = pair_timing(parameters, temperature, units)
            blocks.simulate(folder, name, blocks.pair_deck(setup, temperature, units, second, stop))
            for tap, measured in blocks.read_pair(folder / f"{name}.txt", vdd, parameters["OFFSET"]).items():
                ratio = parameters["HALF_RATIO"] if tap == "half" else 1.0
                points.append({"ratio": ratio, "temperature": temperature, "units": units, **measured})
                info[f"delay_{tap}_{slope}_{temperature}_ns".replace("-", "minus")] = measured["delay"] * 1e9
    found_drag, found = fit.drag_fit(points, parameters)
    parameters |= found_drag
    info |= found
    nominal = [{"temperature": p["temperature"], "level": p["vth"] + parameters["OFFSET"], "time": p["start"]}
               for p in points if p["units"] == 1]
    found_start, found = fit.start_fit(nominal, parameters)
    parameters |= found_start
    info |= found
    found_delay, found = fit.delay_fit(points)
    parameters |= found_delay
    info |= found
    return fit.complete(parameters), info


def figures_of(parameters):
    return {name.lower(): value for name, value in parameters.items()}


# TRANSISTOR CONVERSION
def convert_deck(setup, text=None):
    """The convert bench's deck with the corner's models and cells and the project's paths."""
    if text is None:
        text = (ROOT / "benches" / "convert.sp").read_text()
    replacements = {
        ".include ../spice/ladrem_core.spice\n": f".include {setup['header']}\n.include {setup['netlist']}\n",
        ".include ../spice/ladrem_analog.spice\n": f".include {blocks.ANALOG}\n",
        ".param vdd=1.8\n": "",
    }
    for old, new in replacements.items():
        if text.count(old) != 1:
            raise MeasurementError(f"the convert bench's deck does not hold {old.strip()!r} exactly once")
        text = text.replace(old, new)
    if "$ROOT" not in text:
        raise MeasurementError("the convert bench's deck no longer names $ROOT")
    return text.replace("$ROOT", str(ROOT))


def transistor_code(setup):
    if not COSIM.is_file():
        raise MeasurementError(f"{COSIM} is missing; make cosim builds it")
    blocks.simulate(setup["folder"], "model_convert", convert_deck(setup))
    return convert_figures(convert_load(setup["folder"] / "convert.txt"), setup["vdd"])


def model_conversion(setup, binary):
    return model_run.check_flags(model_run.run(binary, setup["folder"], "model_convert_rnm", setup["temp"]))[0]


# TRIM
# The model is trimmed as a part is: untrimmed readings at known temperatures give the words,
# and a sweep in 1 C steps, calibrated at 27 C, reads with them.
TRIM_AT = 27.0
TWO_POINT_AT = (0.0, 100.0)
SWEEP = (-40.0, 120.0, 1.0)


def worst_reading(conversions):
    """The error of the reading farthest from its temperature, in C, and that temperature."""
    if not conversions:
        raise MeasurementError("there is no conversion to judge")
    errors = [(one["reading"] / 16 - one["temperature"], one["temperature"]) for one in conversions]
    return max(errors, key=lambda error: abs(error[0]))


def trimmed_sweep(binary, folder, name, gain, offset):
    return worst_reading(model_run.check_flags(model_run.run(binary, folder, name, TRIM_AT, *SWEEP, gain_word=gain,
                                                             offset_word=offset)))


def one_point_words(binary, folder):
    """The words of the one-point trim at TRIM_AT, from the model's untrimmed conversion there."""
    point = model_run.check_flags(model_run.run(binary, folder, "model_trim_point", TRIM_AT))[0]
    return trim.one_point(int(point["reading"]), TRIM_AT), point


def trim_figures(binary, folder):
    (gain, offset), point = one_point_words(binary, folder)
    error, at = trimmed_sweep(binary, folder, "model_trim_sweep", gain, offset)
    first, last = TWO_POINT_AT
    points = model_run.check_flags(model_run.run(binary, folder, "model_two_point", TRIM_AT, first, last,
                                                 last - first))
    two_gain, two_offset = trim.two_point(*((one["temperature"], int(one["reading"])) for one in points))
    two_error, two_at = trimmed_sweep(binary, folder, "model_two_point_sweep", two_gain, two_offset)
    return {"untrimmed_error_c": point["reading"] / 16 - TRIM_AT, "trim_gain_word": gain,
            "trim_offset_word": offset, "trim_error_c": error, "trim_error_at_c": at,
            "two_point_gain_word": two_gain, "two_point_offset_word": two_offset,
            "two_point_error_c": two_error, "two_point_error_at_c": two_at}


def main():
    setup = blocks.environment()
    parameters, info = characterise(setup)
    binary = model_run.build(setup["folder"], parameters)
    model = model_conversion(setup, binary)
    trimmed = trim_figures(binary, setup["folder"])
    transistors = transistor_code(setup)
    report(figures_of(parameters) | info | trimmed | {
        "model_code_counts": model["code"],
        "model_offset_counts": model["offset"],
        "model_crossing_counts": model["crossing"],
        "model_error_lsb": model["code"] - model["crossing"],
        "model_analog_error_lsb": model_run.analog_error(model),
        "transistor_code_counts": transistors["code_counts"],
        "transistor_offset_counts": transistors["offset_counts"],
        "transistor_crossing_counts": transistors["reference_counts"],
        "transistor_error_lsb": transistors["code_error_lsb"],
        "transistor_analog_error_lsb": transistors["analog_error_lsb"],
        "analog_difference_lsb": model_run.analog_error(model) - transistors["analog_error_lsb"],
        "code_difference_lsb": model["code"] - transistors["code_counts"],
    })


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"model: {error}")
