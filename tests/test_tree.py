"""Commit naming of generated reports."""

import stat
import subprocess

import pytest

from benches.tree import TreeError, commit, in_reports, report_commit

IDENTITY = ["-c", "user.name=test", "-c", "user.email=test@example.invalid"]


def git(folder, *words):
    subprocess.run(["git", *words], cwd=folder, check=True, capture_output=True)


def committed_repository(folder):
    """A git repository in folder with one committed file, a.txt."""
    folder.mkdir(parents=True, exist_ok=True)
    git(folder, "init", "-q")
    (folder / "a.txt").write_text("one\n")
    git(folder, "add", "a.txt")
    git(folder, *IDENTITY, "commit", "-q", "-m", "one")
    return folder


@pytest.fixture
def repository(tmp_path):
    return committed_repository(tmp_path)


def test_clean_and_changed_trees_are_named(repository):
    clean = commit(repository)
    (repository / "a.txt").write_text("two\n")
    changed = commit(repository)
    print(clean, "/", changed)
    assert len(clean) >= 7 and " " not in clean
    assert changed == f"{clean} with uncommitted changes"


def test_clean_tree_passes_where_one_is_needed(repository):
    (repository / "b.txt").write_text("untracked\n")
    print(f"clean tree with an untracked file: {commit(repository, clean=True)}")
    assert commit(repository, clean=True) == commit(repository)


@pytest.mark.parametrize("change", ["edited", "staged", "deleted"])
def test_changed_tree_fails_where_a_clean_one_is_needed(repository, change):
    if change == "deleted":
        (repository / "a.txt").unlink()
    else:
        (repository / "a.txt").write_text("two\n")
    if change == "staged":
        git(repository, "add", "a.txt")
    with pytest.raises(TreeError, match=r"^tracked files differ from commit [0-9a-f]+: a\.txt$") as error:
        commit(repository, clean=True)
    print(f"{change}: {error.value}")


@pytest.mark.parametrize("count, more", [(5, ""), (6, " and 1 more")], ids=["all_named", "one_past"])
def test_changed_files_named_up_to_five(repository, count, more):
    for number in range(count):
        (repository / f"f{number}.txt").write_text("one\n")
    git(repository, "add", ".")
    with pytest.raises(TreeError, match=rf"tracked files differ from commit \w+: f0\.txt, .*f4\.txt{more}$") as error:
        commit(repository, clean=True)
    print(error.value)


@pytest.mark.parametrize("place, inside", [("reports/fo4.md", True), ("reports/deep/fo4.md", True),
                                           ("reports_old/fo4.md", False), ("build/reports/fo4.md", False),
                                           ("build/keeper_dxor4/keeper_dxor4.md", False)])
def test_reports_folder(repository, place, inside):
    print(f"{place}: {'in' if inside else 'outside'} reports/")
    assert in_reports(repository / place, repository) == inside


def test_report_in_reports_needs_a_clean_tree(repository):
    clean = report_commit(repository / "reports" / "fo4.md", repository)
    assert clean == commit(repository)
    (repository / "a.txt").write_text("two\n")
    with pytest.raises(TreeError, match="a report in reports/ names a clean commit") as error:
        report_commit(repository / "reports" / "fo4.md", repository)
    print(error.value)
    assert report_commit(repository / "build" / "fo4.md", repository) == f"{clean} with uncommitted changes"


def test_relative_report_path_is_taken_from_the_working_folder(repository, monkeypatch):
    (repository / "a.txt").write_text("two\n")
    monkeypatch.chdir(repository)
    with pytest.raises(TreeError, match="names a clean commit"):
        report_commit("reports/fo4.md", repository)
    assert report_commit("build/fo4.md", repository).endswith(" with uncommitted changes")


def fake_git(folder, answer):
    """A git on PATH that prints answer and succeeds, whatever it is asked."""
    folder.mkdir()
    script = folder / "git"
    script.write_text(f"#!/bin/sh\necho '{answer}'\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(folder)


def no_commit_yet(folder, monkeypatch):
    git(folder, "init", "-q")


def head_garbled(folder, monkeypatch):
    git(folder, "init", "-q")
    (folder / ".git" / "HEAD").write_text("garbled\n")


def no_git(folder, monkeypatch):
    monkeypatch.setenv("PATH", str(folder))


def answer_not_a_hash(folder, monkeypatch):
    monkeypatch.setenv("PATH", fake_git(folder / "bin", "garbled"))


# Trees whose commit git can't name, and the message each must stop with
GARBLED = {
    "outside_git": (lambda folder, monkeypatch: None, "git could not name the commit: fatal"),
    "no_commit_yet": (no_commit_yet, "git could not name the commit: fatal"),
    "head_garbled": (head_garbled, "git could not name the commit: fatal"),
    "no_git": (no_git, "git could not name the commit: git could not run"),
    "answer_not_a_hash": (answer_not_a_hash, "git could not name the commit: it answered 'garbled'"),
}


@pytest.mark.parametrize("case", list(GARBLED))
@pytest.mark.parametrize("clean", [False, True], ids=["changes_named", "clean_needed"])
def test_commit_that_git_cannot_name_fails(tmp_path, monkeypatch, case, clean):
    change, message = GARBLED[case]
    tree = tmp_path / "tree"
    tree.mkdir()
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))
    change(tree, monkeypatch)
    with pytest.raises(TreeError, match=message) as error:
        commit(tree, clean=clean)
    print(f"{case}: {error.value}")


@pytest.mark.parametrize("changed, refused", [("reports/fo4.md", False), ("reports_old/fo4.md", True),
                                              ("a.txt", True)])
def test_report_may_follow_another_report_of_the_run(repository, changed, refused):
    # A report rewritten in reports/ by an earlier step of make reports does not count as a changed source
    for name in ("reports/fo4.md", "reports_old/fo4.md"):
        (repository / name).parent.mkdir(exist_ok=True)
        (repository / name).write_text("one\n")
    git(repository, "add", "reports", "reports_old")
    git(repository, *IDENTITY, "commit", "-q", "-m", "reports")
    head = commit(repository)
    (repository / changed).write_text("two\n")
    print(f"{changed} changed: {'refused' if refused else 'accepted'} for a report in reports/")
    if refused:
        with pytest.raises(TreeError, match=changed):
            report_commit(repository / "reports" / "area.md", repository)
    else:
        assert report_commit(repository / "reports" / "area.md", repository) == head
    assert report_commit(repository / "build" / "area.md", repository) == f"{head} with uncommitted changes"
