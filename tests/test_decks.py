import filecmp
import os
import shutil
import subprocess
import sys

import pytest

BENCHES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches")


@pytest.mark.parametrize("name", ["macro", "trip", "program"])
def test_generated_deck_is_current(tmp_path, name):
    for entry in os.listdir(BENCHES):
        if entry.endswith((".py", ".inc")):
            shutil.copy(os.path.join(BENCHES, entry), tmp_path)
    subprocess.run([sys.executable, str(tmp_path / f"make_{name}.py")], check=True)
    assert filecmp.cmp(tmp_path / f"{name}.sp", os.path.join(BENCHES, f"{name}.sp"), shallow=False)


def test_trip_cases_are_current(tmp_path):
    cases = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
    shutil.copy(os.path.join(cases, "make_trip_cases.py"), tmp_path)
    subprocess.run([sys.executable, str(tmp_path / "make_trip_cases.py")], check=True)
    for entry in os.listdir(tmp_path):
        if entry.endswith(".rec"):
            assert filecmp.cmp(tmp_path / entry, os.path.join(cases, entry), shallow=False), entry
