# ============================================================================
# conftest.py    Shared fixtures for the measurement tests
# ============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

sys.path.insert(0, str(ROOT))


def run_deck(deck, folder, cases=CASES):
    """Run one deck from tests/cases (or cases) in folder, return the folder."""
    # A missing simulator fails the test, never skips it
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run([ngspice, "-b", str(cases / deck)], cwd=folder,
                            capture_output=True, text=True, timeout=300,
                            env=quiet_environment(folder))
    if result.returncode != 0 or "error" in result.stderr.lower():
        pytest.fail(f"ngspice failed on {deck}:\n{result.stdout}\n"
                    f"{result.stderr}")
    return folder


def quiet_environment(folder, **settings):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    home = folder / "home"
    home.mkdir(exist_ok=True)
    environment["HOME"] = str(home)
    environment.update(settings)
    return environment


def run_post(script, folder, **settings):
    """Run a bench post script from the project root on a run folder."""
    environment = quiet_environment(
        folder, **{"SIGNOFF_DIR": str(folder), **settings})
    return subprocess.run([sys.executable, f"benches/{script}"], cwd=ROOT,
                          capture_output=True, text=True, timeout=300,
                          env=environment)


def figures(result):
    """Parse 'name = number' lines of a post script into a dict."""
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, f"stray output line {line!r}"
        values[name] = float(number)
    return values


@pytest.fixture
def rc_raw(tmp_path):
    return run_deck("raw_rc.cir", tmp_path / "rc")


def run_settings(deck, settings, folder):
    """Run tests/cases/deck with its @TOKEN@ settings filled in, in folder."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    text = (CASES / deck).read_text().replace("../../ip/", f"{ROOT}/ip/")
    for token, value in settings.items():
        text = text.replace(token, value)
    (folder / deck).write_text(text)
    return subprocess.run([ngspice, "-b", deck], cwd=folder,
                          capture_output=True, text=True, timeout=600,
                          env=quiet_environment(folder))
