"""Committed generated netlists equal what their generators write now."""
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_supply_path_is_current(tmp_path):
    target = tmp_path / "supply_path.inc"
    print("regenerating the supply path from snp2le")
    subprocess.run([sys.executable, str(ROOT / "benches/gen_supply_path.py"), str(target)], check=True)
    assert target.read_text() == (ROOT / "benches/supply_path.inc").read_text()


def test_npn_arrays_are_current(tmp_path):
    shutil.copy(ROOT / "ip/gen_npn_arrays.py", tmp_path)
    print("regenerating the npn13G2 arrays")
    subprocess.run([sys.executable, str(tmp_path / "gen_npn_arrays.py")], check=True)
    assert (tmp_path / "bod_npn_arrays.spice").read_text() == (ROOT / "ip/bod_npn_arrays.spice").read_text()


def test_divider_is_current(tmp_path):
    target = tmp_path / "bod_divider.spice"
    print("regenerating the divider")
    subprocess.run([sys.executable, str(ROOT / "ip/gen_divider.py"), "--out", str(target)], check=True)
    assert target.read_text() == (ROOT / "ip/bod_divider.spice").read_text()
