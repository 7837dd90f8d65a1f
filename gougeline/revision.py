"""The project's commit, as reports name it."""

import subprocess


class RevisionError(Exception):
    pass


def commit(folder=None):
    """The short hash of HEAD of the checkout in folder (the working folder if None), with a
    note if tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=folder)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, cwd=folder)
    except OSError as err:
        raise RevisionError(f"the commit can't be named: {err}") from None
    if head.returncode != 0:
        raise RevisionError("the commit can't be named: not a git checkout")
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")
