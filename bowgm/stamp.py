"""The line that names the run behind a report: its command and the commit of the tree it ran
from, and whether that tree held uncommitted changes (every report in doc/ carries one).

    python -m bowgm stamp begin FILE COMMAND     the tree before a run, into FILE (JSON)
    python -m bowgm stamp seal FILE RUNDIR       after the run: FILE, the tree again and the
                                                 sha256 of RUNDIR/report.json into RUNDIR/stamp.json

The tree is HEAD's commit and the paths that `git status` names (tracked and changed, or
untracked and not ignored), less the flow's own outputs in doc/: GENERATED, the reports and
the datasheet with its plots, which make proof, mc, study, beyond and datasheet rewrite in
every run. They are outputs, read by no run, and each carries its own stamp; counted, they
would mark every report after the first of a `make check` as made on a changed tree. Any
other change counts (a source, a bench, a committed view, an untracked new file), and the
line names it.

The tree is read at the start of a run and again at its end; a tree that changed in between
is said so. No git, or a folder that is not a clone, is an error: a report is never written
without its commit.
"""
import fnmatch
import hashlib
import json
import subprocess
import sys
from pathlib import Path

# The flow's outputs in doc/ (folders, or file patterns, relative to the project's root): the
# reports, the plots and each block's datasheet.
GENERATED = ("doc/reports/", "doc/img/", "doc/*-datasheet.md")
SHOWN = 6  # changed paths named in a line; the rest are counted


class StampError(Exception):
    """No commit to stamp: the message names what failed."""


def git(root, *args):
    try:
        done = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise StampError("git is not on PATH: no commit to stamp") from None
    if done.returncode != 0:
        raise StampError(f"git {' '.join(args)} exited {done.returncode}: {done.stderr.strip()[-300:]}")
    return done.stdout


def generated(path):
    # a pattern's * stays within one folder
    return any(path.startswith(g) if g.endswith("/") else
               fnmatch.fnmatchcase(path, g) and path.count("/") == g.count("/") for g in GENERATED)


def changed_paths(porcelain):
    """The paths of `git status --porcelain=v1 -z` output (both sides of a rename), less GENERATED."""
    out, fields, i = [], porcelain.split("\0"), 0
    while i < len(fields):
        entry = fields[i]
        i += 1
        if not entry:
            continue
        if len(entry) < 4 or entry[2] != " ":
            raise StampError(f"git status: unparsed entry {entry!r}")
        code, path = entry[:2], entry[3:]
        paths = [path]
        if "R" in code or "C" in code:
            paths.append(fields[i])
            i += 1
        out += [p for p in paths if not generated(p)]
    return sorted(set(out))


def tree(root="."):
    """{commit, changed}: HEAD's short hash and the changed paths outside GENERATED."""
    commit = git(root, "rev-parse", "--short=7", "HEAD").strip()
    if not commit:
        raise StampError("git rev-parse HEAD printed nothing")
    status = git(root, "status", "--porcelain=v1", "-z", "--untracked-files=all")
    return {"commit": commit, "changed": changed_paths(status)}


def state_text(state):
    if not state["changed"]:
        return f"commit {state['commit']}, with no uncommitted changes outside the generated reports of doc/"
    shown = ", ".join(state["changed"][:SHOWN])
    more = len(state["changed"]) - SHOWN
    return (f"commit {state['commit']} WITH UNCOMMITTED CHANGES ({shown}"
            + (f" and {more} more" if more > 0 else "") + ")")


def line(command, before, after=None):
    """'Made by `COMMAND` on commit ...': BEFORE is the tree at the run's start, AFTER at its end."""
    text = f"Made by `{command}` on {state_text(before)}"
    if after is not None and after != before:
        text += f"; THE TREE CHANGED DURING THE RUN, at its end: {state_text(after)}"
    return text + "."


def begin(path, command, root="."):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps({"command": command, "before": tree(root)}, indent=1) + "\n")


def seal(path, rundir, root="."):
    """RUNDIR/stamp.json: the stamp of BEGIN's file, the tree at the run's end, and the sha256
    of the run's report.json, which binds the stamp to that run."""
    try:
        start = json.loads(Path(path).read_text())
        command, before = start["command"], start["before"]
    except (OSError, ValueError, KeyError, TypeError) as err:
        raise StampError(f"{path}: no stamp of the run's start ({err})") from None
    report = Path(rundir) / "report.json"
    if not report.is_file():
        raise StampError(f"{report} is missing: the run wrote no report")
    out = {"command": command, "before": before, "after": tree(root),
           "report_sha256": hashlib.sha256(report.read_bytes()).hexdigest()}
    (Path(rundir) / "stamp.json").write_text(json.dumps(out, indent=1) + "\n")
    Path(path).unlink()
    return out


def main(argv):
    try:
        if len(argv) == 4 and argv[1] == "begin":
            begin(argv[2], argv[3])
            return 0
        if len(argv) == 4 and argv[1] == "seal":
            out = seal(argv[2], argv[3])
            print(f"stamp: {line(out['command'], out['before'], out['after'])}")
            return 0
    except StampError as err:
        print(f"stamp: {err}", file=sys.stderr)
        return 1
    print("usage: python -m bowgm stamp begin FILE COMMAND | seal FILE RUNDIR", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
