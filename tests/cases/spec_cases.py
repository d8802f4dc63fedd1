"""Writes the sizer's spec cases into a folder at test time: each is designs/ota/spec.toml with one
edit, so that the cases follow the committed spec (tests/test_size.py).

    python tests/cases/spec_cases.py OUTDIR
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
# name: (line of designs/ota/spec.toml that the case edits, its replacement); None cuts the file there.
CASES = {
    "spec-unitless.toml": ('finger_pair = "5 um"', "finger_pair = 5"),
    "spec-negative.toml": ('l_pair = ["1 um",', 'l_pair = ["-2 um",'),
    "spec-unknown-key.toml": ('rz_cancels_p2 = "1 x"', 'rz_cancels_p2 = "1 x"\nrz_kohm = "9 kOhm"'),
    "spec-unsorted-list.toml": ('gm_id_pair = ["12 /V", "16 /V"', 'gm_id_pair = ["16 /V", "12 /V"'),
    "spec-not-a-list.toml": ('gm_id_out = ["6 /V", "8 /V", "10 /V", "12 /V", "14 /V"]', 'gm_id_out = "8 /V"'),
    "spec-infeasible-idd.toml": ('supply_current = "15 %"', 'supply_current = "80 %"'),
    "spec-gmid24.toml": ('gm_id_pair = ["12 /V", "16 /V", "20 /V", "24 /V", "28 /V"]', 'gm_id_pair = ["24 /V"]'),
    "spec-study-garbled.toml": ('temp = "-40 C"', "temp = -40"),
    "spec-unknown-section.toml": ("[search]", "[serach]"),
    "spec-garbled.toml": ("[search]", None),
}


def write(out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    text = (ROOT / "designs" / "ota" / "spec.toml").read_text()
    for name, (old, new) in CASES.items():
        if old not in text:
            raise SystemExit(f"spec_cases: designs/ota/spec.toml has no line {old!r} for {name}")
        if new is None:
            body = text[:text.index(old)] + "[search\ngm_id_pair = [\"12 /V\"\n"
        else:
            body = text.replace(old, new, 1)
        (out / name).write_text(f"# Test case written by tests/cases/spec_cases.py: {name}\n" + body)


if __name__ == "__main__":
    write(sys.argv[1])
