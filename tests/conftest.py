# ----------------------------------------------------------------------------
# conftest.py    Shared ngspice and kit fixtures for the tests
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
KIT = "ihp-sg13g2"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        pytest.fail("ngspice is not on PATH")
    return path


@pytest.fixture(scope="session")
def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    kit = Path(pdk_root) / KIT
    if not (kit / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        pytest.fail(f"the {KIT} kit is missing under {pdk_root}")
    return kit


@pytest.fixture
def run_ngspice(ngspice):
    """Run one deck in batch mode in its own folder and return the log."""

    def run(deck, folder, kit=None):
        environment = dict(os.environ)
        if kit is not None:
            shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
            environment["PDK"] = KIT
        result = subprocess.run(
            [ngspice, "-b", str(deck)], cwd=folder, env=environment,
            capture_output=True, text=True, timeout=300)
        log = result.stdout + result.stderr
        if result.returncode != 0:
            pytest.fail(f"ngspice failed on {deck.name} (exit {result.returncode}):\n{log}")
        return log

    return run


@pytest.fixture
def run_module():
    """Run a project module as its command line does, from the project root."""

    def run(module, *arguments, env=None):
        environment = dict(os.environ)
        environment.update(env or {})
        return subprocess.run(
            [sys.executable, "-m", module, *arguments], cwd=ROOT, env=environment,
            capture_output=True, text=True, timeout=300)

    return run
