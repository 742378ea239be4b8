"""The PFD held in reset: up and dn stay low while pfd_en is low and the inputs differ in frequency."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def pfd_log(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pfd_enable")
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not osdi.is_file():
        pytest.fail(f"{osdi} is missing, so the PFD deck cannot run")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")
    print("running benches/pfd_enable.sp at typical", flush=True)
    done = subprocess.run(["ngspice", "-b", "benches/pfd_enable.sp"], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    return done.stdout + done.stderr


def value(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    assert found, f"the deck printed no {name}"
    return float(found[-1])


def test_pfd_deck_ran_to_its_end(pfd_log):
    assert "run stopped early" not in pfd_log
    assert not re.search(r"(?m)^\s*error\b|timestep too small", pfd_log, re.I)


def test_up_and_dn_stay_low_while_disabled(pfd_log):
    assert value(pfd_log, "up_max_disabled") < 0.01
    assert value(pfd_log, "dn_max_disabled") < 0.01


def test_complements_stay_high_while_disabled(pfd_log):
    assert value(pfd_log, "upb_min_disabled") > 0.69
    assert value(pfd_log, "dnb_min_disabled") > 0.69


def test_faster_feedback_gives_more_dn_than_up_once_released(pfd_log):
    assert value(pfd_log, "dn_fraction_enabled") > 2 * value(pfd_log, "up_fraction_enabled")
