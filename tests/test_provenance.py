import subprocess

import pytest

from wellsized import provenance
from wellsized.provenance import ProvenanceError

COMMIT = "0123456789abcdef0123456789abcdef01234567"


def repository(path):
    subprocess.run(["git", "init", "-q", str(path)], check=True)
    for key, value in (("user.name", "test"), ("user.email", "test@example.com")):
        subprocess.run(["git", "-C", str(path), "config", key, value], check=True)
    (path / "a.txt").write_text("one\n")
    subprocess.run(["git", "-C", str(path), "add", "a.txt"], check=True)
    subprocess.run(["git", "-C", str(path), "commit", "-q", "-m", "one"], check=True)
    return subprocess.run(["git", "-C", str(path), "rev-parse", "HEAD"], capture_output=True, text=True,
                          check=True).stdout.strip()


# CLEAN AND CHANGED TREES
def test_clean_tree_then_a_changed_one(tmp_path):
    head = repository(tmp_path / "repo")
    found = provenance.write(tmp_path / "block", tmp_path / "repo")
    assert found == provenance.Provenance(head, True)
    assert provenance.read(tmp_path / "block") == found
    assert found.label == f"commit {head[:7]}"

    (tmp_path / "repo" / "a.txt").write_text("two\n")
    changed = provenance.write(tmp_path / "block", tmp_path / "repo")
    assert changed == provenance.Provenance(head, False)
    assert provenance.read(tmp_path / "block").label == f"commit {head[:7]} with uncommitted changes"


def test_untracked_file_counts_as_a_change(tmp_path):
    repository(tmp_path / "repo")
    (tmp_path / "repo" / "new.v").write_text("module m; endmodule\n")
    assert not provenance.current(tmp_path / "repo").clean


def test_folder_outside_git_fails(tmp_path):
    with pytest.raises(ProvenanceError, match="git"):
        provenance.current(tmp_path)


# INPUTS THAT CANNOT BE READ
def test_missing_record_fails(tmp_path):
    with pytest.raises(ProvenanceError, match="missing"):
        provenance.read(tmp_path)


@pytest.mark.parametrize("text, says", [
    (f"commit {COMMIT}\n", "needs a commit line and a clean line"),
    (f"commit {COMMIT}\nclean maybe\n", "not yes or no"),
    (f"commit {COMMIT[:39]}\nclean yes\n", "not a commit"),
    (f"commit {COMMIT.upper()}\nclean yes\n", "not a commit"),
    (f"commit {COMMIT}\nclean yes\nclean no\n", "cannot read"),
    (f"commit {COMMIT} extra\nclean yes\n", "cannot read"),
    ("", "needs a commit line"),
])
def test_garbled_record_fails(tmp_path, text, says):
    (tmp_path / provenance.FILE).write_text(text)
    with pytest.raises(ProvenanceError, match=says):
        provenance.read(tmp_path)
