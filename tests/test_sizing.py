"""The sizing-file reader (bowgm.sizing) and the schematic generator's command line."""
import os
import subprocess
from pathlib import Path

import pytest

from bowgm.sizing import SizingError, load_sizing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_committed_sizing_reads():
    data = load_sizing(ROOT / "designs" / "ota" / "ota.sizing.json")
    assert data["devices"]["M1"]["model"] == "sky130_fd_pr__nfet_01v8_lvt"


@pytest.mark.parametrize("case, words", [
    ("sizing-missing-key.json", ["'M1'", "'l_um'"]),
    ("sizing-negative.json", ["'M5'", "'w_um'"]),
    ("sizing-unit-string.json", ["'Cc'", "'w_um'"]),
    ("sizing-garbled.json", ["garbled"]),
    ("no-such-file.json", ["cannot read"]),
])
def test_bad_sizing_fails_naming_it(case, words):
    with pytest.raises(SizingError) as err:
        load_sizing(CASES / case)
    text = str(err.value)
    assert case in text
    for word in words:
        assert word in text


def test_netlist_command_fails_on_bad_sizing(tmp_path):
    """netlist/build.py exits 1, names the key and writes no netlist."""
    pyhdl = os.environ.get("PYHDL", str(ROOT / ".venv-hdl" / "bin" / "python"))
    out = tmp_path / "ota.spice"
    done = subprocess.run([pyhdl, "netlist/build.py", "ota", str(CASES / "sizing-missing-key.json"), str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1, done.stderr
    assert "'l_um'" in done.stderr
    assert not out.exists()
