import re
import shutil
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402

DECK = ROOT / "tests/cases/cosim_search.sp"
FOLDER = ROOT / "build/CosimFolderCase"
MODEL_LINE = re.compile(r'^(\.model trim d_cosim simulation="ivlng" sim_args=\[)"[^"]*"(\])$', re.M)


def run_search(image_path):
    """The search deck of tests/cases with its image given as image_path, run in FOLDER."""
    text = DECK.read_text()
    if len(MODEL_LINE.findall(text)) != 1:
        raise AssertionError(f"{DECK}: no single d_cosim model line to rewrite")
    (FOLDER / "search.sp").write_text(MODEL_LINE.sub(rf'\g<1>"{image_path}"\g<2>', text))
    try:
        result = subprocess.run(["ngspice", "-b", "search.sp"], cwd=FOLDER, capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired as error:
        raise AssertionError("ngspice stalled in the search deck") from error
    return result.returncode, result.stdout + result.stderr


class SearchFromFolderWithCapitals(unittest.TestCase):
    """The trim bench's way of giving the image starts the search in a folder whose name has capitals."""

    def setUp(self):
        shutil.rmtree(FOLDER, ignore_errors=True)
        FOLDER.mkdir(parents=True)

    def test_bench_image_starts(self):
        # The way that failed gave the image by its absolute path, which ngspice
        # lowercased. That case stalls ngspice instead of ending it, so it is
        # not run here.
        self.assertNotEqual(FOLDER.name, FOLDER.name.lower())
        self.assertEqual(trim.COSIM_IMAGE, trim.COSIM_IMAGE.lower())
        trim.place_image(FOLDER)
        returncode, output = run_search(trim.COSIM_IMAGE)
        self.assertNotIn("Unable to open", output)
        self.assertEqual(returncode, 0, output[-2000:])
        self.assertRegex(output, r"(?m)^done = 1$")


if __name__ == "__main__":
    unittest.main()
