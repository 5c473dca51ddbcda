"""Commit of a generated report."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class TreeError(Exception):
    """A tree whose commit git can't name."""


def commit(root=ROOT):
    """The short commit of the tree, and whether tracked files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root, capture_output=True,
                            text=True)
    if head.returncode != 0 or status.returncode != 0:
        raise TreeError(f"git could not name the commit: {(head.stderr + status.stderr).strip()}")
    return head.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")
