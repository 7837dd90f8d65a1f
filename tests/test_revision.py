import re

import pytest

from conftest import ROOT
from gougeline import revision


def test_checkout_names_its_commit(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert re.match(r"^[0-9a-f]{7,}( with uncommitted changes)?$", revision.commit())


def test_folder_outside_git_is_refused(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    with pytest.raises(revision.RevisionError, match="not a git checkout"):
        revision.commit()
