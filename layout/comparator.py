"""Floorplan of the comparator (architecture 12.2): the OTA's two-stage floorplan of
layout/twostage.py without Rz and Cc: the same rows and matched groups, the input pair
common-centroid with dummies in its closed guard ring. Devices and nets come from
designs/comparator/topology.toml, sizes from the sizing file.

    python3 layout/comparator.py designs/comparator/comparator.sizing.json build/comparator

Writes OUT/devices.tcl and OUT/comparator.tcl (Magic Tcl), runs Magic on both from the
current folder (the project root) and leaves OUT/comparator.gds and OUT/comparator.mag.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import twostage  # noqa: E402  (layout/, this script's folder, is on sys.path)

GROUPS = (("mirror", ("M6", "M7", "M8"), 1), ("pair", ("M1", "M2"), 2), ("load", ("M3", "M4"), 1))
MIRROR, PAIR, LOAD = GROUPS
PLAN = twostage.Plan("Comparator (architecture 12.2)", GROUPS,
                     (["MENN", "MPDB", "MPDO", MIRROR], [PAIR], ["MENP", "MENS", "MPDN", LOAD, "M5"]), bias="RB")

if __name__ == "__main__":
    sys.exit(twostage.main(sys.argv, "comparator", PLAN))
