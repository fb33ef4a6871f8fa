import pathlib
import sys

from ladrem import transfer, trim
from ladrem.waveforms import MeasurementError, file_post

FILE = "trim_mismatch.txt"
TEMPERATURES = (-40, 27, 120)
TRIM_AT = 27
DEAD_VPTAT = 0.1  # V


def load(path):
    """V_PTAT / I_REF of the sample and of the nominal core at each temperature."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    ratios = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        words = line.split()
        try:
            devices, celsius, vptat, iref = words[0], int(words[1]), float(words[2]), float(words[3])
        except (IndexError, ValueError):
            raise MeasurementError(f"{path} has a garbled line: {line!r}") from None
        if len(words) != 4 or devices not in ("sample", "nominal") or celsius not in TEMPERATURES:
            raise MeasurementError(f"{path} has a garbled line: {line!r}")
        if (devices, celsius) in ratios:
            raise MeasurementError(f"{path} gives {devices} at {celsius} C twice")
        if not vptat > DEAD_VPTAT or not iref > 0:
            raise MeasurementError(f"the {devices} core is dead at {celsius} C")
        ratios[(devices, celsius)] = vptat / iref
    missing = [f"{devices} at {celsius} C" for devices in ("sample", "nominal") for celsius in TEMPERATURES
               if (devices, celsius) not in ratios]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    return ratios


def sample_x(ratios, celsius):
    """The sample's code: the typical curve's code scaled by the sample's shift of the ratio."""
    shift = ratios[("sample", celsius)] / ratios[("nominal", celsius)]
    return int(round(float(transfer.code_of(celsius)) * shift * 2**transfer.CODE_FRACTION))


def figures(path):
    ratios = load(path)
    untrimmed = transfer.temperature16(sample_x(ratios, TRIM_AT))
    gain, offset = trim.one_point(untrimmed, float(TRIM_AT))
    errors = {celsius: transfer.temperature16(sample_x(ratios, celsius), gain, offset) / 16 - celsius
              for celsius in TEMPERATURES}
    return {
        "error_cold_c": errors[-40],
        "error_hot_c": errors[120],
        "error_trim_point_c": errors[TRIM_AT],
        "untrimmed_error_c": untrimmed / 16 - TRIM_AT,
        "gain_word": gain,
        "offset_word": offset,
    }


def main(argv=None):
    return file_post("trim_mismatch", FILE, figures, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
