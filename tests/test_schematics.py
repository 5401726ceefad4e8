# Schematics against their draw scripts

import filecmp
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CELLS = os.path.join(ROOT, "cells")
SCRIPTS = sorted(name for name in os.listdir(CELLS) if name.startswith("draw_") and name.endswith(".py"))


@pytest.mark.parametrize("script", SCRIPTS)
def test_committed_schematics_match_their_script(tmp_path, script):
    print(f"type out {script} and compare with cells/")
    result = subprocess.run([sys.executable, os.path.join(CELLS, script), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    written = sorted(os.listdir(tmp_path))
    assert written, f"{script} wrote nothing"
    for name in written:
        assert filecmp.cmp(tmp_path / name, os.path.join(CELLS, name), shallow=False), \
            f"cells/{name} differs from what {script} types out"


def test_every_schematic_has_a_script():
    typed = set()
    for script in SCRIPTS:
        text = open(os.path.join(CELLS, script)).read()
        typed.update(name for name in os.listdir(CELLS)
                     if name.endswith(".sch") and f'"{name[:-4]}"' in text)
    schematics = {name for name in os.listdir(CELLS) if name.endswith(".sch")}
    assert schematics == typed
