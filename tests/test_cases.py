# Committed test input checks

import subprocess
import sys
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"
GENERATOR = CASES / "make_cases.py"
MAX_BYTES = 100_000
GENERATED = ("*.dat", "*.csv")


def committed_cases():
    return sorted(path for pattern in GENERATED for path in CASES.glob(pattern))


def test_cases_match_generator(tmp_path):
    done = subprocess.run([sys.executable, str(GENERATOR), "--out", str(tmp_path)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr

    # Compare names, then bytes
    written = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(path.name for path in committed_cases())
    print(f"{len(written)} files written, {len(committed)} committed")
    assert committed == written
    for name in written:
        assert (CASES / name).read_bytes() == (tmp_path / name).read_bytes(), \
            f"{name} differs from what make_cases.py writes; rerun it"


def test_cases_are_small():
    sizes = {path.name: path.stat().st_size for path in committed_cases()}
    assert sizes
    assert {name: size for name, size in sizes.items() if size >= MAX_BYTES} == {}
