# ----------------------------------------------------------------------------
# conftest.py    Shared ngspice and kit fixtures for the tests
# ----------------------------------------------------------------------------
import os
import re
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
def read_params(run_ngspice, tmp_path):
    """Values of .param names as ngspice reads them from include files."""

    def read(includes, names):
        lines = ["include value check"] + [f".include {path}" for path in includes]
        for index, name in enumerate(names):
            lines += [f"B{index} n{index} 0 V={{{name}}}", f"R{index} n{index} 0 1"]
        lines += [".control", "set num_threads=1", "op",
                  "print " + " ".join(f"v(n{index})" for index in range(len(names))),
                  ".endc", ".end"]
        deck = tmp_path / "values.cir"
        deck.write_text("\n".join(lines) + "\n")

        log = run_ngspice(deck, tmp_path)
        printed = dict(re.findall(r"^v\(n(\d+)\)\s*=\s*(\S+)", log, re.MULTILINE))
        if len(printed) != len(names):
            pytest.fail(f"ngspice printed {len(printed)} of {len(names)} values:\n{log}")
        return {name: float(printed[str(index)]) for index, name in enumerate(names)}

    return read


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
