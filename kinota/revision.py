"""Commit stamp for generated documents."""

from __future__ import annotations

import datetime
import subprocess
from pathlib import Path


def revision(root: Path) -> str:
    """Commit of the tree at root, marked when tracked files have uncommitted changes."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                            text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                             capture_output=True, text=True, check=True).stdout.strip()
    return f"{commit} with uncommitted changes" if changed else commit


def stamp(root: Path) -> str:
    """Commit and UTC date for the first line of a generated document."""
    return f"commit {revision(root)}, {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d}"
