"""Commit of a generated report."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# The folder of committed reports, which only a clean tree may write
REPORTS = "reports"

# The help of a script's --report option
REPORT_HELP = f"the report; one in {REPORTS}/ needs every tracked file outside {REPORTS}/ to equal its commit"

# How many changed files an error names
LISTED = 5


class TreeError(Exception):
    """A tree whose commit git can't name, or that differs from it where a report needs a clean tree."""


def git(root, *words):
    """The output of one git command in root."""
    try:
        done = subprocess.run(["git", *words], cwd=root, capture_output=True, text=True)
    except OSError as error:
        raise TreeError(f"git could not name the commit: git could not run ({error})") from None
    if done.returncode != 0:
        raise TreeError(f"git could not name the commit: {done.stderr.strip()}")
    return done.stdout


def commit(root=None, clean=False, apart=None):
    """The short commit of the tree, and whether tracked files differ from it.

    With clean, a tree whose tracked files differ from the commit raises TreeError instead. Changes in the
    folder apart do not count then, so that one report of a run may follow another. Untracked files are not
    looked at.
    """
    root = ROOT if root is None else Path(root)
    head = git(root, "rev-parse", "--short", "HEAD").strip()
    if not re.fullmatch(r"[0-9a-f]{4,64}", head):
        raise TreeError(f"git could not name the commit: it answered {head!r}")
    changed = [line[3:] for line in git(root, "status", "--porcelain", "--untracked-files=no").splitlines()
               if line.strip()]
    if clean and apart:
        changed = [path for path in changed if not path.startswith(f"{apart}/")]
    if not changed:
        return head
    if clean:
        more = f" and {len(changed) - LISTED} more" if len(changed) > LISTED else ""
        raise TreeError(f"tracked files differ from commit {head}: {', '.join(changed[:LISTED])}{more}")
    return f"{head} with uncommitted changes"


def in_reports(path, root=None):
    """Whether a path lies in the reports folder of the tree."""
    root = ROOT if root is None else Path(root)
    return Path(path).resolve().is_relative_to((root / REPORTS).resolve())


def report_commit(path, root=None):
    """The commit that a report written to path names.

    A report in reports/ needs a tree whose tracked files outside reports/ equal the commit, and raises
    TreeError otherwise. A report elsewhere, such as under build/, names a changed tree plainly.
    """
    root = ROOT if root is None else Path(root)
    if not in_reports(path, root):
        return commit(root)
    try:
        return commit(root, clean=True, apart=REPORTS)
    except TreeError as error:
        raise TreeError(f"{error}; a report in {REPORTS}/ names a clean commit, so commit first or write it "
                        "under build/") from None
