"""The commit and date that name a run in generated files and reports."""

import datetime
import subprocess


def run_name():
    """Commit and date of the run; a tree with uncommitted changes says so."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        commit, dirty = "unknown (no git work tree)", ""
    if dirty.strip():
        commit += " with uncommitted changes"
    return commit, datetime.date.today().isoformat()
