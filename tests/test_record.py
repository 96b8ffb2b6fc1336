import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from kiesipm import record  # noqa: E402


def git(folder, *words):
    subprocess.run(["git", *words], cwd=folder, check=True, capture_output=True)


@pytest.fixture
def repo(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "a.spice").write_text("* a\n")
    (tmp_path / "notes.md").write_text("x\n")
    git(tmp_path, "add", ".")
    git(tmp_path, "-c", "user.name=kiesipm", "-c", "user.email=kiesipm@localhost", "commit", "-q", "-m", "first")
    return tmp_path


def test_a_clean_input_names_the_commit_alone(repo):
    text = record.source(repo, ["cells"])
    assert text.startswith("commit ") and "uncommitted" not in text


def test_a_changed_input_is_named(repo):
    (repo / "cells" / "a.spice").write_text("* b\n")
    (repo / "notes.md").write_text("y\n")
    text = record.source(repo, ["cells"])
    assert text.endswith("with uncommitted changes in `cells/a.spice`")


def test_outside_a_repository_it_fails(tmp_path):
    with pytest.raises(SystemExit):
        record.source(tmp_path, ["cells"])
