import sys

from scipy.optimize import brentq

from ladrem import transfer
from ladrem.waveforms import MeasurementError

# The one-point trim turns the part's gain about this temperature. Process moves the transfer
# about a point near it (model sweeps at slow and fast, run record "Trim"), so a gain found at one
# temperature holds over the range. A pivot at the curve's own zero of code (-366 C) leaves
# 1.4 C of process at 120 C.
PIVOT_C = -350.0
SCALE_RANGE = (0.5, 1.5)


def words(scale, offset_c):
    """The gain and offset words of a code scale and an offset in C."""
    gain = round((scale - 1.0) * 2**transfer.GAIN_SHIFT)
    offset = round(offset_c * 2**transfer.OUTPUT_FRACTION)
    for name, word in (("gain", gain), ("offset", offset)):
        if not transfer.WORD_MIN <= word <= transfer.WORD_MAX:
            raise MeasurementError(f"the {name} word {word} does not fit 16 bits; the part is outside the trim range")
    return gain, offset


def untrimmed_code(reading16):
    """The code that an untrimmed reading in sixteenths stands for."""
    if not isinstance(reading16, int) or not transfer.WORD_MIN <= reading16 <= transfer.WORD_MAX:
        raise MeasurementError(f"the reading {reading16!r} is not a 16-bit signed integer")
    return float(transfer.code_of(reading16 / 2**transfer.OUTPUT_FRACTION))


def solve(equation):
    low, high = SCALE_RANGE
    if equation(low) * equation(high) > 0:
        raise MeasurementError("no gain within the trim range fits the readings")
    return brentq(equation, low, high, xtol=1e-12)


def one_point(reading16, known_c, pivot_c=PIVOT_C):
    """Words from one untrimmed reading at a known temperature. The error found there is applied
    in proportion to the distance from the pivot, which reads as it did before the trim."""
    if not -40 <= known_c <= 120:
        raise MeasurementError(f"the trim temperature {known_c} C lies outside -40 to 120 C")
    code, pivot = untrimmed_code(reading16), float(transfer.code_of(pivot_c))

    def equation(scale):
        return transfer.temperature(code, scale) - transfer.temperature(pivot, scale) + pivot_c - known_c

    scale = solve(equation)
    return words(scale, pivot_c - float(transfer.temperature(pivot, scale)))


def two_point(first, second):
    """Words from two untrimmed readings, each (known C, reading in sixteenths)."""
    (low_c, low_reading), (high_c, high_reading) = sorted((first, second))
    if high_c - low_c < 20:
        raise MeasurementError("the two trim temperatures lie less than 20 C apart")
    low, high = untrimmed_code(low_reading), untrimmed_code(high_reading)
    if high <= low:
        raise MeasurementError("the reading at the higher temperature is not the higher code")

    def equation(scale):
        return transfer.temperature(high, scale) - transfer.temperature(low, scale) - (high_c - low_c)

    scale = solve(equation)
    return words(scale, low_c - float(transfer.temperature(low, scale)))


def runs_readings(root, corner, temperatures, vdd):
    """Untrimmed readings of the convert bench's runs at a corner, from signoff's run folders."""
    from ladrem.convert import figures, load
    from ladrem.points import folders

    runs = folders(root, corner)
    readings = []
    for celsius in temperatures:
        if celsius not in runs:
            raise MeasurementError(f"{root} has no run of {corner} at {celsius:g} C")
        found = figures(load(runs[celsius] / "convert.txt"), vdd)
        readings.append((celsius, int(round(found["temperature_c"] * 2**transfer.OUTPUT_FRACTION))))
    return readings


def main(argv):
    if argv[:1] == ["runs"]:
        if len(argv) not in (5, 6):
            raise MeasurementError("give runs FOLDER CORNER VDD C [C]")
        try:
            vdd, temperatures = float(argv[3]), [float(word) for word in argv[4:]]
        except ValueError:
            raise MeasurementError("the supply and temperatures must be numbers") from None
        readings = runs_readings(argv[1], argv[2], temperatures, vdd)
        for celsius, reading in readings:
            print(f"reading_at_{celsius:g}_c = {reading / 2**transfer.OUTPUT_FRACTION:g}")
        argv = ["one-point" if len(readings) == 1 else "two-point"] + [f"{value:g}" for pair in readings for value in pair]
    try:
        numbers = [float(word) for word in argv[1:]]
    except ValueError:
        raise MeasurementError("temperatures and readings must be numbers") from None
    readings = [int(number) for number in numbers[1::2]]
    if any(reading != number for reading, number in zip(readings, numbers[1::2])):
        raise MeasurementError("a reading is a whole number of sixteenths")
    if argv[:1] == ["one-point"] and len(numbers) == 2:
        gain, offset = one_point(readings[0], numbers[0])
    elif argv[:1] == ["two-point"] and len(numbers) == 4:
        gain, offset = two_point((numbers[0], readings[0]), (numbers[2], readings[1]))
    else:
        raise MeasurementError("give one-point C READING, or two-point C READING C READING")
    print(f"gain_word = {gain}")
    print(f"offset_word = {offset}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        sys.exit(f"trim: {error}")
