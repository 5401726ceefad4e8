# Core bias search tests

import os
import re
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
CASES = os.path.join(HERE, "cases")
SEARCH = os.path.join(ROOT, "benches", "core_search.spice")

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run_search(folder, **params):
    """Run the search on the plant of known slopes; return the log and the final bias."""
    with open(os.path.join(CASES, "core_search_plant.sp")) as source:
        deck = re.sub(r"^SEARCH$", f".include {SEARCH}", source.read(), count=1, flags=re.MULTILINE)
    settings = " ".join(f"{name}={value}" for name, value in params.items())
    if settings:
        deck = deck.replace(".options", f".param {settings}\n.options", 1)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    final = re.search(r"final: bus (\S+) drop (\S+) steps (\S+)", log)
    for line in log.splitlines():
        if line.startswith("search:") or line.startswith("final:"):
            print(line)
    return log, final


def figures(folder):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "core_phase.py")],
                            env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, number = line.split(" = ")
            values[name] = float(number)
    return result, values


def test_search_finds_the_known_bias(tmp_path):
    print("plant at 433 MHz and 0.45 V with the bus at 0.509 V and the vbp drop at 0.828 V")
    log, final = run_search(tmp_path)
    assert "Error" not in log
    assert final is not None
    assert float(final.group(1)) == pytest.approx(0.509, abs=0.002)
    assert float(final.group(2)) == pytest.approx(0.828, abs=0.002)
    assert int(final.group(3)) <= 3
    _, values = figures(tmp_path)
    assert values["f_mhz"] == pytest.approx(433.0, rel=0.002)
    assert values["swing_min_mv"] == pytest.approx(450.0, abs=5.0)
    assert values["err_max_deg"] < 0.01


@pytest.mark.parametrize("bus, drop", [(0.429, 0.718), (0.549, 0.858)])
def test_search_reaches_a_target_on_either_side(tmp_path, bus, drop):
    print(f"plant with its target at bus {bus} V and vbp drop {drop} V, twice as steep as the first slopes")
    log, final = run_search(tmp_path, bus_target=bus, drop_target=drop, f_bus=-5600, f_drop=5800, s_bus=15.4,
                            s_drop=-7.4)
    assert "Error" not in log
    assert float(final.group(1)) == pytest.approx(bus, abs=0.002)
    assert float(final.group(2)) == pytest.approx(drop, abs=0.002)
    _, values = figures(tmp_path)
    assert values["f_mhz"] == pytest.approx(433.0, rel=0.002)


def test_search_stops_at_its_step_limit(tmp_path):
    print("plant whose swing stays at half the target whatever the bias")
    log, final = run_search(tmp_path, s_bus=0, s_drop=0, s_scale=0.5)
    assert int(final.group(3)) == 7
    _, values = figures(tmp_path)
    assert "err_max_deg" not in values


def test_dead_ring_fails(tmp_path):
    print("plant that never swings: the measures fail and no frequency follows")
    log, _ = run_search(tmp_path, s_scale=0)
    assert "Error" in log
    _, values = figures(tmp_path)
    assert "f_mhz" not in values
    assert "err_max_deg" not in values
