# ============================================================================
# conftest.py  Shared fixtures of the test suite
# ============================================================================

import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


@pytest.fixture
def run_post(tmp_path):
    """Run a bench post script on TMP_PATH, after writing LOG as its run.log."""
    def run(script, log=None):
        if log is not None:
            (tmp_path / "run.log").write_text(log)
        return subprocess.run(["python3", str(ROOT / "benches" / script), str(tmp_path)],
                              capture_output=True, text=True)
    return run
