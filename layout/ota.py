"""Floorplan of the two-stage Miller OTA (architecture 5.6): its rows and matched groups in
the two-stage floorplan of layout/twostage.py, with Rz at the end of the pair's row and Cc at
the right edge. Devices and nets come from designs/ota/topology.toml, sizes from the sizing
file.

    python3 layout/ota.py designs/ota/ota.sizing.json build/ota

Writes OUT/devices.tcl and OUT/ota.tcl (Magic Tcl), runs Magic on both from the current
folder (the project root) and leaves OUT/ota.gds (top cell ota) and OUT/ota.mag.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import twostage  # noqa: E402  (layout/, this script's folder, is on sys.path)

# Matched groups (place.Group): name, members, rows of pieces
MIRROR = ("mirror", ("M6", "M7", "M8"), 1)
PAIR = ("pair", ("M1", "M2"), 2)
LOAD = ("load", ("M3", "M4"), 1)

# Rows, bottom to top, each left to right: nmos mirror row (rail vss below), pair row
# (rail vss below, Rz at its right end), pmos row (rail vdd above)
ROWS = (["MENN", "MPDB", "MPDO", MIRROR], [PAIR], ["MENP", "MENS", "MPDN", LOAD, "M5"])

PLAN = twostage.Plan("Two-stage Miller OTA (architecture 5.6)", (MIRROR, PAIR, LOAD), ROWS,
                     bias="RB", zero="Rz", miller="Cc")

if __name__ == "__main__":
    sys.exit(twostage.main(sys.argv, "ota", PLAN))
