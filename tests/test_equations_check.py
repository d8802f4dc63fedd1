"""check(): every closed form agrees with its sympy derivation; a closed form edited alone in
a copy of the package stops check() with the formula's name (design review DR-4).

The copies are made under tmp_path and run in a subprocess with the copy's root as the
working directory and nothing else of the project on the path, so the original package is
never imported by them; the product has no switch for any of this.
"""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import sympy as sp

from bowgm.equations import FORMULAS, REL_TOL, CheckError, check, compare
from bowgm.equations.core import leading_order, symbols
from bowgm.equations.pair import pair_network

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"  # holds the deliberate test bugs eq-*.patch, planted in copies


@pytest.mark.parametrize("name", list(FORMULAS))
def test_closed_form_agrees_with_derivation(name):
    rows = compare(name)
    assert len(rows) == 3
    for point, closed, derived, rel in rows:
        assert rel <= REL_TOL, (name, point, closed, derived)
    check(name)


def test_check_takes_the_function_too():
    from bowgm.equations import gm_from_veff
    check(gm_from_veff)


def test_unknown_formula_is_an_error():
    with pytest.raises(CheckError, match="no_such_formula"):
        check("no_such_formula")


def test_common_mode_gain_is_the_slides():
    """Operational Amplifier, section VI: vo1/vcm = -(1/gm3,4)/(2 ro5), the tail ro5 = 1/gds7
    (bowgm's M7), at leading order of the pair's nodal solution."""
    gm3, gds2, gds4, gds7 = symbols("gm3 gds2 gds4 gds7")
    gds1, gds3 = symbols("gds1 gds3")
    vo, v1, v2 = pair_network()
    vc = sp.Symbol("vc")
    acm = sp.simplify(vo.subs({v1: vc, v2: vc}) / vc).subs({gds1: gds2, gds3: gds4}, simultaneous=True)
    assert sp.simplify(leading_order(acm, [gds2, gds4, gds7], -1) + gds7 / (2 * gm3)) == 0


def _copy_with_patch(tmp_path, patch_name):
    root = tmp_path / "copy"
    root.mkdir()
    shutil.copytree(ROOT / "bowgm", root / "bowgm", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(FAULTS / patch_name)],
                          cwd=root, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return root


def _run_check(root, *names):
    env = {k: v for k, v in os.environ.items() if k != "PYTHONPATH"}
    done = subprocess.run([sys.executable, "-m", "bowgm.equations", *names], cwd=root, env=env,
                          capture_output=True, text=True)
    lines = dict(line.split(" = ", 1) for line in done.stdout.splitlines() if " = " in line)
    return done, lines


def test_closed_form_of_gm_edited_alone_stops_check(tmp_path):
    """DR-4: gm_from_veff's closed form edited alone (2 ID/Veff to ID/Veff). check() names it,
    and pair_gain_veff, whose gm goes through gm_from_veff; every other formula passes."""
    root = _copy_with_patch(tmp_path, "eq-gm-closed-alone.patch")
    done, lines = _run_check(root)
    assert lines["package"] == str(root / "bowgm" / "equations")
    assert done.returncode == 1, done.stdout + done.stderr
    failed = sorted(name for name, text in lines.items() if text.startswith("FAIL"))
    assert failed == ["gm_from_veff", "pair_gain_veff"], done.stdout
    assert "gm_from_veff: closed form and derive() disagree" in lines["gm_from_veff"]
    assert all(lines[name].startswith("pass") for name in FORMULAS if name not in failed)


def test_closed_form_of_zero_edited_alone_stops_check(tmp_path):
    """miller_zero's closed form edited alone: check(), called as the sizer calls it, raises
    CheckError naming miller_zero."""
    root = _copy_with_patch(tmp_path, "eq-zero-closed-alone.patch")
    env = {k: v for k, v in os.environ.items() if k != "PYTHONPATH"}
    code = ("import bowgm.equations as eq; print(eq.__file__); "
            "eq.check('miller_p1'); print('miller_p1 passed'); eq.check('miller_zero')")
    done = subprocess.run([sys.executable, "-c", code], cwd=root, env=env, capture_output=True, text=True)
    assert done.stdout.splitlines()[0] == str(root / "bowgm" / "equations" / "__init__.py")
    assert "miller_p1 passed" in done.stdout
    assert done.returncode == 1
    assert "CheckError: miller_zero: closed form and derive() disagree" in done.stderr, done.stderr


def test_gm_edited_with_its_derivation_passes_check(tmp_path):
    """gm = ID/Veff in the closed form and in derive() together (the self-consistent error
    of the fault gm_half): check() passes every formula, so it does not stop the sizer
    before the proof, which must catch it against ngspice (DR-4)."""
    root = _copy_with_patch(tmp_path, "eq-gm-closed-and-derive.patch")
    done, lines = _run_check(root)
    assert lines["package"] == str(root / "bowgm" / "equations")
    assert done.returncode == 0, done.stdout + done.stderr
    assert all(lines[name].startswith("pass") for name in FORMULAS)
    # and the copy does predict half the gm
    code = "from bowgm.equations import gm_from_veff; print(gm_from_veff(5e-6, 0.1))"
    env = {k: v for k, v in os.environ.items() if k != "PYTHONPATH"}
    out = subprocess.run([sys.executable, "-c", code], cwd=root, env=env, capture_output=True, text=True)
    assert float(out.stdout) == pytest.approx(50e-6, rel=1e-12)
