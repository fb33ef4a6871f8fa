import re
import subprocess

from ladrem.blocks import ROOT
from ladrem.fit import NAMES
from ladrem.waveforms import MeasurementError

SOURCES = [ROOT / "tb" / "model_top.sv", ROOT / "rtl" / "ladrem_model.sv", ROOT / "rtl" / "ladrem_ctrl.sv",
           ROOT / "rtl" / "ladrem_transfer.sv"]
INCLUDE = ROOT / "rtl"
TOP = "model_top"

LINE = re.compile(r"conversion (?P<run>\d+) calibrated_at (?P<calibrated_at>\S+) temperature (?P<temperature>\S+)"
                  r" code (?P<code>\S+) offset (?P<offset>\S+) crossing (?P<crossing>\S+)"
                  r" widths (?P<half_width>\S+) (?P<full_width>\S+) (?P<width>\S+)"
                  r" flags (?P<ready>[01])(?P<overrange>[01])(?P<cal_error>[01])"
                  r" reading (?P<reading>-?\d+) alert (?P<alert>[01])")
DONE = re.compile(r"done (\d+)")


def overrides(parameters):
    """Verilator's -G options for every model parameter, with all the digits of each value."""
    return [f"-G{name}={parameters[name]!r}" for name in NAMES]


def build(folder, parameters):
    """Compiles the controller and the model with the fitted parameters, returning the binary."""
    work = folder / "model_obj"
    command = ["verilator", "--binary", "--timing", "--threads", "1", "--build-jobs", "1",
               "-Wno-fatal", "-Wno-lint", "-Wno-style", f"-I{INCLUDE}", "--top-module", TOP, "-Mdir", str(work),
               *overrides(parameters), *map(str, SOURCES)]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "model_build.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    binary = work / f"V{TOP}"
    if done.returncode or not binary.is_file():
        raise MeasurementError(f"Verilator failed, see {folder / 'model_build.log'}")
    return binary


def parse(text, expected):
    """The conversions printed by the model's top, refusing a garbled or missing line."""
    conversions, done = [], None
    for line in text.splitlines():
        if line.startswith("conversion"):
            match = LINE.fullmatch(line.strip())
            if not match:
                raise MeasurementError(f"the model printed a garbled line: {line!r}")
            try:
                values = {name: float(value) for name, value in match.groupdict().items()}
            except ValueError:
                raise MeasurementError(f"the model printed a value that is not a number: {line!r}") from None
            conversions.append(values)
        elif line.startswith("done"):
            match = DONE.fullmatch(line.strip())
            if not match:
                raise MeasurementError(f"the model printed a garbled line: {line!r}")
            done = int(match.group(1))
    if done is None:
        raise MeasurementError("the model's run did not reach its end")
    if done != len(conversions) or done != expected:
        raise MeasurementError(f"the model printed {len(conversions)} conversions and reported {done}, "
                               f"against {expected} expected")
    return conversions


def run(binary, folder, name, calibrate_at, first=None, last=None, step=1.0, repeats=1, noise=None, gain_word=0,
        offset_word=0, pairs_log2=0, readings_log2=0):
    """Runs the model's top and returns its conversions, keeping its output as NAME.log. The trim
    words and the averaging exponents k and m are written to the controller after each reset."""
    first = calibrate_at if first is None else first
    last = first if last is None else last
    for name_of, word in (("gain", gain_word), ("offset", offset_word)):
        if not isinstance(word, int) or not -(1 << 15) <= word < (1 << 15):
            raise MeasurementError(f"the {name_of} word {word!r} is not a 16-bit signed integer")
    if pairs_log2 not in range(11) or readings_log2 not in range(5):
        raise MeasurementError("the averaging exponents lie outside 0 to 10 and 0 to 4")
    arguments = [str(binary), f"+calibrate_at={calibrate_at:g}", f"+first={first:g}", f"+last={last:g}",
                 f"+step={step:g}", f"+repeats={repeats}", f"+gain_word={gain_word}", f"+offset_word={offset_word}",
                 f"+pairs_log2={pairs_log2}", f"+readings_log2={readings_log2}"]
    if noise is not None:
        arguments.append(f"+noise={noise}")
    done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode:
        raise MeasurementError(f"the model's run exited with {done.returncode}, see {folder / name}.log")
    expected = repeats * (round((last - first) / step) + 1)
    return parse(output, expected)


def analog_error(conversion):
    """The calibrated error before quantisation: the conversion's pulse less the offset of the two
    calibration pulses before it, less the crossing, in counts."""
    return conversion["width"] - (2 * conversion["half_width"] - conversion["full_width"]) - conversion["crossing"]


def check_flags(conversions):
    """The conversions, refusing one that ended without ready or with overrange or cal_error set."""
    for one in conversions:
        if (one["ready"], one["overrange"], one["cal_error"]) != (1, 0, 0):
            raise MeasurementError(f"the conversion at {one['temperature']:g} C ended without ready or with "
                                   "overrange or cal_error set")
    return conversions
