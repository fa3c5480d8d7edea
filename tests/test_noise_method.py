"""Noise method known answer"""

import math
import re
import subprocess
from pathlib import Path

DECK = Path(__file__).with_name("noise_known.sp")


def expected_pa(resistance=10e3, cdl=1e-9, low=1.0, high=1e3, kelvin=300.15):
    boltzmann = 1.380649e-23
    density = math.sqrt(4 * boltzmann * kelvin * resistance)
    return 1e12 * density * 2 * math.pi * cdl * math.sqrt((high**3 - low**3) / 3)


def test_riso_alone_gives_its_known_noise(tmp_path):
    print(f"running ngspice on {DECK.name}")
    done = subprocess.run(["ngspice", "-b", str(DECK)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    found = re.findall(r"^input_noise_pa\s*=\s*(\S+)", done.stdout, re.M)
    assert len(found) == 1, done.stdout
    value = float(found[0])
    print(f"input noise {value:.4g} pA against {expected_pa():.4g} pA")
    assert abs(value / expected_pa() - 1) < 0.03
