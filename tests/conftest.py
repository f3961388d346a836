import os
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))


@pytest.fixture
def tool_on_path(tmp_path, monkeypatch):
    """Puts a shell script under a tool's name first on PATH and returns an empty folder to run it in."""
    def make(name, body):
        tools = tmp_path / "tools"
        tools.mkdir(exist_ok=True)
        script = tools / name
        script.write_text("#!/bin/sh\n" + body)
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
        work = tmp_path / "work"
        work.mkdir(exist_ok=True)
        return work
    return make
