import re
import sys

from ladrem import blocks, model, trim
from ladrem.convert import figures as convert_figures
from ladrem.convert import load as convert_load
from ladrem.waveforms import MeasurementError, report

TRIM_AT = 27
ENDS = (-40, 120)
TEMP_LINE = re.compile(r"(?m)^\.temp\s+\S+\s*$")


def header_at(setup, celsius):
    """A copy of the corner's header whose simulator temperature is celsius."""
    text = open(setup["header"]).read()
    if len(TEMP_LINE.findall(text)) != 1:
        raise MeasurementError("the corner's header does not set the temperature exactly once")
    path = setup["folder"] / f"header_{celsius}.spice"
    path.write_text(TEMP_LINE.sub(f".temp {celsius}", text))
    return path


def deck(setup, celsius, gain, offset):
    """The convert bench at celsius with the trim words written after reset."""
    text = model.convert_deck(setup | {"header": header_at(setup, celsius)})
    for name, value in (("gain_word", gain), ("offset_word", offset)):
        line = f".param {name}=0\n"
        if text.count(line) != 1:
            raise MeasurementError(f"the convert bench's deck does not hold {line.strip()!r} exactly once")
        text = text.replace(line, f".param {name}={value}\n")
    return text


def conversion(setup, celsius, gain=0, offset=0):
    """The controller's reading of one transistor conversion, in sixteenths of a degree."""
    name = f"trim_convert_{celsius}"
    blocks.simulate(setup["folder"], name, deck(setup, celsius, gain, offset))
    found = convert_figures(convert_load(setup["folder"] / "convert.txt"), setup["vdd"])
    reading = found["temperature_c"] * 16
    if reading != round(reading):
        raise MeasurementError(f"the reading at {celsius} C, {found['temperature_c']} C, is not a whole sixteenth")
    return int(round(reading)), found


def figures(readings, gain, offset):
    """Trimmed errors at the ends, and the worst of them with its sign."""
    errors = {celsius: readings[celsius] / 16 - celsius for celsius in ENDS}
    worst = max(ENDS, key=lambda celsius: abs(errors[celsius]))
    return {"untrimmed_error_c": readings[TRIM_AT] / 16 - TRIM_AT, "gain_word": gain, "offset_word": offset,
            "error_cold_c": errors[-40], "error_hot_c": errors[120], "error_c": errors[worst]}


def main():
    setup = blocks.environment()
    if not model.COSIM.is_file():
        raise MeasurementError(f"{model.COSIM} is missing; make cosim builds it")
    untrimmed, _ = conversion(setup, TRIM_AT)
    gain, offset = trim.one_point(untrimmed, float(TRIM_AT))
    readings = {TRIM_AT: untrimmed}
    info = {}
    for celsius in ENDS:
        readings[celsius], found = conversion(setup, celsius, gain, offset)
        label = "cold" if celsius < 0 else "hot"
        info[f"code_{label}_counts"] = found["code_counts"]
        info[f"analog_error_{label}_lsb"] = found["analog_error_lsb"]
    report(figures(readings, gain, offset) | info)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"trim_points: {error}")
