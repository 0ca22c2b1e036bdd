# ======================================================================
# conftest.py   Simulator fixtures and shared simulations
# ======================================================================

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from support import CASES, KIT, edited, run_reduction


# ----------------------------------------------------------------------
# Tools and kit
# ----------------------------------------------------------------------

@pytest.fixture(scope="session")
def ngspice():
    path = shutil.which("ngspice")
    assert path, "ngspice is not on PATH"
    return path


@pytest.fixture(scope="session")
def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    assert root, "PDK_ROOT is not set"
    spiceinit = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    assert spiceinit.is_file(), f"{spiceinit} is missing"
    return Path(root)


# ----------------------------------------------------------------------
# Deck runner
# ----------------------------------------------------------------------

@pytest.fixture(scope="session")
def simulate(ngspice):
    """Run a case deck, or an edited text of it, in its own folder."""
    def run(folder, deck_name, text=None, extra=(), environment=None):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / deck_name
        deck.write_text(text if text is not None else (CASES / deck_name).read_text())
        for item in extra:
            shutil.copy(item, folder / Path(item).name)
        env = dict(os.environ, **(environment or {}))
        with open(folder / "run.log", "w") as log:
            subprocess.run([ngspice, "-b", deck.name], cwd=folder, stdout=log,
                           stderr=subprocess.STDOUT, env=env, timeout=300, check=False)
        return folder
    return run


@pytest.fixture(scope="session")
def reduce():
    return run_reduction


# ----------------------------------------------------------------------
# Shared simulations
# ----------------------------------------------------------------------

def checked(folder, output):
    assert (folder / output).is_file(), (folder / "run.log").read_text()
    return folder


@pytest.fixture(scope="session")
def pad_run(simulate, tmp_path_factory):
    return checked(simulate(tmp_path_factory.mktemp("sp_pad"), "sp_pad.sp"), "sp.raw")


@pytest.fixture(scope="session")
def pad_ascii_run(simulate, tmp_path_factory):
    text = edited("sp_pad.sp", "set num_threads=1\n", "set num_threads=1\nset filetype=ascii\n")
    folder = simulate(tmp_path_factory.mktemp("sp_pad_ascii"), "sp_pad.sp", text)
    return checked(folder, "sp.raw")


@pytest.fixture(scope="session")
def func_run(simulate, tmp_path_factory):
    return checked(simulate(tmp_path_factory.mktemp("func_linear"), "func_linear.sp"), "func.raw")
