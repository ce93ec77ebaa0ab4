# ----------------------------------------------------------------------------
# conftest.py  ngspice runs of the test cases
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path[:0] = [str(ROOT), str(CASES)]


@pytest.fixture(scope="session")
def simulate(tmp_path_factory):
    """Run a deck of tests/cases once a session and format, and return its raw file."""
    done = {}

    def run(case, filetype="binary"):
        if (case, filetype) in done:
            return done[case, filetype]
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not on PATH")
        folder = tmp_path_factory.mktemp("%s_%s" % (case, filetype))
        deck = (CASES / (case + ".cir")).read_text()
        deck = re.sub(r"^\.end\s*$", ".options filetype=%s\n.end" % filetype, deck, flags=re.M)
        (folder / "deck.cir").write_text(deck)
        (folder / ".spiceinit").write_text("set num_threads=1\n")

        result = subprocess.run(["ngspice", "-b", "-r", "out.raw", "deck.cir"], cwd=folder,
                                capture_output=True, text=True, timeout=120)
        if result.returncode != 0 or not (folder / "out.raw").is_file():
            pytest.fail("ngspice failed on %s:\n%s%s" % (case, result.stdout, result.stderr))
        done[case, filetype] = folder / "out.raw"
        return done[case, filetype]

    return run
