"""bowgm.stamp: the commit and the uncommitted changes of the tree a run was made from, in a
small git clone made in tmp_path. The flow's generated reports in doc/ do not count as
changes; any other change, tracked or untracked, does and is named; no clone fails."""
import hashlib
import json
import subprocess

import pytest

from bowgm import stamp

GIT = ["git", "-c", "user.name=bowgm test", "-c", "user.email=test@bowgm.invalid", "-c", "commit.gpgsign=false"]


def clone(tmp_path):
    root = tmp_path / "repo"
    for path, text in {"bowgm/x.py": "x = 1\n", "doc/reports/proof-ota.md": "proof\n",
                       "doc/ota-datasheet.md": "sheet\n", "doc/img/bode.png": "png\n",
                       "doc/design_review.rst": "review\n", ".gitignore": "build/\n"}.items():
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        (root / path).write_text(text)
    for args in (["init", "-q"], ["add", "-A"], ["commit", "-q", "-m", "start"]):
        subprocess.run(GIT + args, cwd=root, check=True, capture_output=True)
    return root


def test_a_clean_clone_has_no_changes(tmp_path):
    root = clone(tmp_path)
    state = stamp.tree(root)
    assert len(state["commit"]) == 7 and state["changed"] == []
    assert stamp.line("make proof", state) == (f"Made by `make proof` on commit {state['commit']}, with no "
                                               "uncommitted changes outside the generated reports of doc/.")


def test_generated_reports_do_not_count(tmp_path):
    root = clone(tmp_path)
    (root / "doc/reports/proof-ota.md").write_text("proof, rewritten\n")
    (root / "doc/reports/beyond-ota.md").write_text("new report\n")
    (root / "doc/ota-datasheet.md").write_text("sheet, rewritten\n")
    (root / "doc/img/bode.png").write_text("png, rewritten\n")
    assert stamp.tree(root)["changed"] == []


@pytest.mark.parametrize("path", ["bowgm/x.py", "doc/design_review.rst"])
def test_a_changed_source_or_document_counts(tmp_path, path):
    root = clone(tmp_path)
    (root / path).write_text("changed\n")
    state = stamp.tree(root)
    assert state["changed"] == [path]
    assert f"WITH UNCOMMITTED CHANGES ({path})" in stamp.line("make mc", state)


def test_an_untracked_file_counts_and_a_deleted_one_too(tmp_path):
    root = clone(tmp_path)
    (root / "benches").mkdir()
    (root / "benches/new.sp").write_text("* new\n")
    (root / "bowgm/x.py").unlink()
    assert stamp.tree(root)["changed"] == ["benches/new.sp", "bowgm/x.py"]


def test_many_changes_are_counted_past_the_shown_ones():
    state = {"commit": "abc1234", "changed": [f"f{i}" for i in range(stamp.SHOWN + 3)]}
    assert "and 3 more" in stamp.line("make study", state)


def test_a_tree_changed_during_the_run_is_said():
    before = {"commit": "abc1234", "changed": []}
    after = {"commit": "def5678", "changed": []}
    text = stamp.line("make beyond", before, after)
    assert "THE TREE CHANGED DURING THE RUN" in text and "def5678" in text
    assert "CHANGED" not in stamp.line("make beyond", before, dict(before))


def test_a_renamed_file_names_both_paths():
    porcelain = "R  bowgm/new.py\0bowgm/old.py\0 M doc/reports/mc-ota.md\0"
    assert stamp.changed_paths(porcelain) == ["bowgm/new.py", "bowgm/old.py"]


def test_a_garbled_status_line_fails():
    with pytest.raises(stamp.StampError, match="unparsed entry"):
        stamp.changed_paths("Mbowgm/x.py\0")


def test_no_clone_fails(tmp_path):
    with pytest.raises(stamp.StampError, match="git rev-parse"):
        stamp.tree(tmp_path)


def test_begin_and_seal_bind_the_stamp_to_the_report(tmp_path):
    root = clone(tmp_path)
    start = root / "build" / "signoff" / "ota.start.json"
    stamp.begin(start, "signoff run signoff/ota.toml", root)
    run = root / "build" / "signoff" / "ota"
    run.mkdir()
    (run / "report.json").write_text('{"verdict": "PASS"}\n')
    out = stamp.seal(start, run, root)
    assert out["report_sha256"] == hashlib.sha256(b'{"verdict": "PASS"}\n').hexdigest()
    assert json.loads((run / "stamp.json").read_text()) == out
    assert out["before"] == out["after"] and not start.exists()


def test_seal_without_a_start_or_a_report_fails(tmp_path):
    root = clone(tmp_path)
    run = root / "run"
    run.mkdir()
    with pytest.raises(stamp.StampError, match="no stamp of the run's start"):
        stamp.seal(root / "nosuch.json", run, root)
    stamp.begin(root / "start.json", "signoff run signoff/ota.toml", root)
    with pytest.raises(stamp.StampError, match="report.json is missing"):
        stamp.seal(root / "start.json", run, root)
