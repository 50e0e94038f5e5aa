import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from model.spice import ROOT

SLIPS_FOLDER = ROOT / "tests" / "slips"
COPIED = ("model", "rtl", "tests/cases")

# Each slip is a patch that the logic bench must catch, with the cases that it must fail.
SLIPS = {
    "output_registers_without_reset.patch": ["reset"],
    "retrain_clears_control.patch": ["retrain"],
    "retrain_keeps_counters.patch": ["retrain"],
    "centring_flag_raised.patch": ["inside_dac", "trim_timeout"],
    "timeout_flag_index.patch": ["trim_timeout", "coarse_timeout", "lock_timeout", "centring_timeout"],
    "timer_limit_inverted.patch": ["trim_timeout", "coarse_timeout", "lock_timeout", "centring_timeout"],
    "timer_runs_in_freeze.patch": ["freeze"],
    "outer_threshold_dac_end.patch": ["slow_offset"],
    "middle_height_mid_codes.patch": ["slow_steps"],
}


def patch_files():
    return sorted(path.name for path in SLIPS_FOLDER.glob("*.patch"))


def project_copy(folder):
    for name in COPIED:
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    return folder


def apply(patch, folder):
    result = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-d", str(folder), "-i", str(patch)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise AssertionError(f"{patch.name} does not apply: {result.stdout}{result.stderr}")


def bench_outcomes(folder, cases, work):
    environment = {**os.environ, "SIGNOFF_DIR": str(work)}
    environment.pop("PYTHONPATH", None)
    result = subprocess.run([sys.executable, "-m", "model.logic_bench", *cases], cwd=folder, env=environment,
                            capture_output=True, text=True)
    outcomes = dict(re.findall(r"^case (\w+): (pass|FAIL)", result.stdout, re.MULTILINE))
    return result, outcomes


# PATCHES

def test_every_patch_is_listed_and_marked():
    assert patch_files() == sorted(SLIPS)
    for name in SLIPS:
        first = (SLIPS_FOLDER / name).read_text().splitlines()[0]
        assert first.startswith("# Deliberate test bug"), name


def test_copy_without_slip_passes_a_short_case(tmp_path):
    folder = project_copy(tmp_path / "project")
    result, outcomes = bench_outcomes(folder, ["ctle_code"], tmp_path / "work")
    assert result.returncode == 0, result.stdout + result.stderr
    assert outcomes == {"ctle_code": "pass"}


def slip_run(name, folder):
    project = project_copy(folder / "project")
    apply(SLIPS_FOLDER / name, project)
    return bench_outcomes(project, SLIPS[name], folder / "work")


# The slips run side by side, one Icarus each, while the tests below wait for their own.
@pytest.fixture(scope="module")
def slip_runs(tmp_path_factory):
    workers = max(1, min(len(SLIPS), os.cpu_count() or 1))
    with ThreadPoolExecutor(workers) as pool:
        yield {name: pool.submit(slip_run, name, tmp_path_factory.mktemp(name.removesuffix(".patch")))
               for name in sorted(SLIPS)}


@pytest.mark.parametrize("name", sorted(SLIPS))
def test_slip_fails_its_cases(name, slip_runs):
    cases = SLIPS[name]
    result, outcomes = slip_runs[name].result()
    assert result.returncode == 0, f"the bench could not run: {result.stdout}{result.stderr}"
    assert set(outcomes) == set(cases), result.stdout
    passed = [case for case in cases if outcomes[case] != "FAIL"]
    assert not passed, f"{name} passed {', '.join(passed)}:\n{result.stdout}"
