# ==============================================================================
# __main__.py   the bowgm command line
# ==============================================================================
"""python -m bowgm char | check-tables | size NAME [--limits F] [--spec F] [--out F] | proof NAME | sizer-study [--short] | mc | adc8-histogram [--points N] [--jobs J]
| adc8-mc [--samples N] [--jobs J] [--report F] | study | study-integrator | beyond | crossings NAME [--jobs N] | datasheet NAME | views [OUTDIR]
| stamp begin FILE COMMAND | stamp seal FILE RUNDIR (run from the project root)."""
import shutil
import sys
from pathlib import Path

from bowgm import char
from bowgm.spice import SpiceError


def main(argv):
    if len(argv) >= 2 and argv[1] == "size":
        from bowgm import size
        return size.main(argv[1:])
    if len(argv) >= 2 and argv[1] == "proof":
        from bowgm import proof
        return proof.main(argv[1:])
    if len(argv) >= 2 and argv[1] == "sizer-study":
        from bowgm import sizer_study
        return sizer_study.main(argv[1:])
    if len(argv) == 2 and argv[1] == "mc":
        from bowgm import mc
        return mc.main(argv[1:])
    if len(argv) >= 2 and argv[1] == "adc8-histogram":
        from bowgm import adc8_histogram
        return adc8_histogram.main(argv[1:])
    if len(argv) >= 2 and argv[1] == "adc8-mc":
        from bowgm import adc8_mc
        return adc8_mc.main(argv[1:])
    if len(argv) == 2 and argv[1] == "study":
        from bowgm import study
        return study.main(argv[1:])
    if len(argv) == 2 and argv[1] == "study-integrator":
        from bowgm import study_integrator
        return study_integrator.main(argv[1:])
    if len(argv) == 2 and argv[1] == "beyond":
        from bowgm import beyond
        return beyond.main(argv[1:])
    if len(argv) >= 2 and argv[1] == "crossings":
        from bowgm import crossings
        return crossings.main(argv[1:])
    if len(argv) >= 2 and argv[1] == "stamp":
        from bowgm import stamp
        return stamp.main(argv[1:])
    if len(argv) >= 2 and argv[1] == "datasheet":
        from bowgm import datasheet
        return datasheet.main(argv[1:])
    if len(argv) >= 2 and argv[1] == "views":
        return views_command(argv[2:])
    if len(argv) != 2 or argv[1] not in ("char", "check-tables"):
        print("usage: python -m bowgm char|check-tables|size NAME|proof NAME|sizer-study [--short]|mc|adc8-histogram|adc8-mc|study|study-integrator|beyond|crossings NAME|datasheet NAME|views [OUTDIR]"
              "|stamp begin FILE COMMAND|stamp seal FILE RUNDIR", file=sys.stderr)
        return 2
    try:
        if argv[1] == "char":
            shutil.rmtree("build/char", ignore_errors=True)
            char.make_tables("tables", "build/char/runs")
            char.report("tables", "doc/reports/devices.md", "doc/img/gmid.png")
            print("char: tables/ and doc/reports/devices.md written")
            return 0
        return check_tables()
    except (SpiceError, char.TableError) as err:
        print(f"{argv[1]}: {err}", file=sys.stderr)
        return 1


def check_tables():
    """Regenerate the tables in build/tables and compare them with the committed ones
    (headers exactly, numbers within 1e-4 relative: design review DR-11), then the second
    simulation (bowgm.char.cross_check: every column the sizer reads, at tt, L = 1 um and at
    ss_hot, L = 2 um, and the passives) against the committed tables."""
    shutil.rmtree("build/tables", ignore_errors=True)
    fresh = Path("build/tables")
    char.make_tables(fresh, "build/tables/runs")
    committed = sorted(Path("tables").glob("*.csv"))
    names = {p.name for p in committed}
    made = {p.name for p in fresh.glob("*.csv")}
    misses = [f"tables/{n}: committed, but not made by bowgm char" for n in sorted(names - made)]
    misses += [f"tables/{n}: made by bowgm char, but not committed" for n in sorted(made - names)]
    for path in committed:
        if path.name in made:
            misses += char.compare_tables(path, fresh / path.name)
    lines, cross = char.cross_check("tables", "build/tables/ops")
    print("\n".join(f"check-tables: {line}" for line in lines))
    misses += cross
    for m in misses:
        print(f"check-tables: MISS {m}")
    print(f"check-tables: {len(committed)} tables compared, {len(lines)} second-simulation figures, "
          f"{len(misses)} misses")
    return 1 if misses else 0


def views_command(args):
    """The xschem symbol and the Verilog-A model in OUTDIR (default build/views): bowgm/views.py.
    `views NAME OUTDIR` with another block's NAME writes its symbol alone, from
    build/NAME/NAME.spice."""
    from bowgm import views
    if len(args) == 2 and args[0] != views.CELL:
        name, out = args
        try:
            text = views.symbol(views.subckt_ports(f"build/{name}/{name}.spice", name), f"build/{name}/{name}.spice", name)
        except (OSError, views.ViewError) as err:
            print(f"views: {err}", file=sys.stderr)
            return 1
        Path(out).mkdir(parents=True, exist_ok=True)
        (Path(out) / f"{name}.sym").write_text(text)
        print(f"views: {out}/{name}.sym written")
        return 0
    if len(args) > 1:
        print("usage: python -m bowgm views [OUTDIR]", file=sys.stderr)
        return 2
    try:
        return views.main(*args)
    except (SpiceError, views.ViewError) as err:
        print(f"views: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
