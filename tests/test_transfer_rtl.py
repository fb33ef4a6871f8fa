import itertools
import pathlib
import random
import shutil
import subprocess
import tempfile
import unittest

from ladrem import transfer

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "ladrem_transfer.sv", ROOT / "tb" / "transfer_tb.sv"]
WORDS = (transfer.WORD_MIN, transfer.WORD_MIN + 1, -4096, -1, 0, 1, 4096, transfer.WORD_MAX - 1, transfer.WORD_MAX)
COUNT_LIMIT = 8190  # half counts of one conversion
OFFSET_WINDOW = (-128, 384)  # half counts of one accepted pair


def sums():
    """Reading and offset sums that the controller can hold, with their exponents, covering x at
    and beyond both ends of the clip and at the top of each averaging mode."""
    cases = [(0, 0, 0, 0), (1, 0, 0, 0), (8191, 0, 0, 0), (8192, 0, 0, 0), (8190, 0, -1, 0), (100, 0, 101, 0),
             (100, 0, 100, 0), (0, 0, OFFSET_WINDOW[1], 0), (COUNT_LIMIT, 0, OFFSET_WINDOW[0], 0)]
    for readings_log2, pairs_log2 in itertools.product(range(5), (0, 1, 3, 7, 10)):
        readings, pairs = 1 << readings_log2, 1 << pairs_log2
        cases += [(readings * COUNT_LIMIT, readings_log2, OFFSET_WINDOW[0] * pairs, pairs_log2),
                  (0, readings_log2, OFFSET_WINDOW[1] * pairs, pairs_log2),
                  (readings * 1700 + readings - 1, readings_log2, 21 * pairs + pairs // 2, pairs_log2),
                  (readings * 8191 // 2, readings_log2, -pairs, pairs_log2)]
    return cases


def vectors():
    draw = random.Random(20261224)
    found = [(*case, gain, offset) for case in sums() for gain in WORDS for offset in (WORDS[0], 0, WORDS[-1])]
    for _ in range(2000):
        readings_log2, pairs_log2 = draw.randrange(5), draw.randrange(11)
        found.append((draw.randrange((COUNT_LIMIT << readings_log2) + 1), readings_log2,
                      draw.randrange(OFFSET_WINDOW[0] << pairs_log2, (OFFSET_WINDOW[1] << pairs_log2) + 1), pairs_log2,
                      draw.randrange(transfer.WORD_MIN, transfer.WORD_MAX + 1),
                      draw.randrange(transfer.WORD_MIN, transfer.WORD_MAX + 1)))
    return found


def expected(reading_sum, readings_log2, offset_sum, pairs_log2, gain, offset):
    x, clipped = transfer.code_x(reading_sum, readings_log2, offset_sum, pairs_log2)
    return x >> (transfer.CODE_FRACTION - 1), int(clipped), transfer.temperature16(x, gain, offset)


class BitExact(unittest.TestCase):
    def test_rtl_matches_the_reference(self):
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                self.fail(f"{tool} is not installed, so the controller's arithmetic cannot be checked")
        cases = vectors()
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            (folder / "vectors.txt").write_text("".join(" ".join(map(str, case)) + "\n" for case in cases))
            build = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "rtl"), "-o",
                                    str(folder / "transfer.vvp"), *map(str, SOURCES)], capture_output=True, text=True)
            self.assertEqual(build.returncode, 0, build.stdout + build.stderr)
            run = subprocess.run(["vvp", "-n", str(folder / "transfer.vvp"), f"+vectors={folder / 'vectors.txt'}"],
                                 capture_output=True, text=True)
            self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        results = [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("result ")]
        self.assertIn(f"done {len(cases)}", run.stdout.splitlines())
        self.assertEqual(len(results), len(cases))
        misses = [(case, result) for case, result in zip(cases, results)
                  if tuple(map(int, result)) != expected(*case)]
        self.assertEqual(misses[:5], [], f"{len(misses)} of {len(cases)} vectors differ")
        # The grid must reach both clips and both saturations of the output.
        outcomes = [expected(*case) for case in cases]
        self.assertTrue(any(code == 0 and clipped for code, clipped, _ in outcomes))
        self.assertTrue(any(code == 8191 and clipped for code, clipped, _ in outcomes))
        self.assertIn(transfer.WORD_MAX, [t for _, _, t in outcomes])
        self.assertIn(transfer.WORD_MIN, [t for _, _, t in outcomes])


if __name__ == "__main__":
    unittest.main()
