"""Commit naming of generated reports."""

import subprocess

import pytest

from benches.tree import TreeError, commit


def git(folder, *words):
    subprocess.run(["git", *words], cwd=folder, check=True, capture_output=True)


def test_clean_and_changed_trees_are_named(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "a.txt").write_text("one\n")
    git(tmp_path, "add", "a.txt")
    git(tmp_path, "-c", "user.name=test", "-c", "user.email=test@example.invalid", "commit", "-q", "-m", "one")
    clean = commit(tmp_path)
    (tmp_path / "a.txt").write_text("two\n")
    changed = commit(tmp_path)
    print(clean, "/", changed)
    assert len(clean) >= 7 and " " not in clean
    assert changed == f"{clean} with uncommitted changes"


def test_folder_outside_git_fails(tmp_path):
    with pytest.raises(TreeError, match="git could not name the commit"):
        commit(tmp_path)
