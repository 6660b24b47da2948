# ==============================================================================
# test_revision.py : commit stamp of recorded results
# ==============================================================================

import subprocess

import pytest

from ketld.revision import revision


def git(root, *arguments):
    return subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@localhost", *arguments],
                          cwd=root, capture_output=True, text=True, check=True).stdout.strip()


@pytest.fixture
def checkout(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "lane.spice").write_text("* lane\n")
    (tmp_path / "notes.txt").write_text("notes\n")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "first")
    return tmp_path


def test_clean_checkout_gives_the_head(checkout):
    assert revision(checkout) == git(checkout, "rev-parse", "--short", "HEAD")


def test_design_change_is_marked(checkout):
    (checkout / "cells" / "lane.spice").write_text("* changed\n")
    assert revision(checkout).endswith(" with uncommitted changes")


def test_change_outside_the_paths_is_not_marked(checkout):
    (checkout / "notes.txt").write_text("changed\n")
    assert revision(checkout) == git(checkout, "rev-parse", "--short", "HEAD")
    assert revision(checkout, paths=("notes.txt",)).endswith(" with uncommitted changes")


def test_no_checkout_fails(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        revision(tmp_path)
