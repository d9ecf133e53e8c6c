# Low-power-only conversion post script

import shutil
from pathlib import Path

import pytest

from tests.post_runner import run_post_script
from tests.test_spectrum import write_conversion

CASES = Path(__file__).parent / "cases"


def run_post(directory, vdd="1.35"):
    return run_post_script("jujam.post_conversion_lp", directory, SIGNOFF_VDD=vdd)


def test_lp_figures_without_an_ln_file(tmp_path):
    print("running the LP post script on 9.54 dB and 1.08 mW, with no LN file")
    write_conversion(tmp_path / "conversion_lp.txt", output=0.03, current=-0.8e-3)
    code, figures, error = run_post(tmp_path)
    assert code == 0, error
    assert set(figures) == {"gain_lp_db", "power_lp_mw"}
    assert figures["gain_lp_db"] == pytest.approx(9.542, abs=0.005)
    assert figures["power_lp_mw"] == pytest.approx(1.08, rel=2e-3)


def test_lp_reads_only_the_lp_file(tmp_path):
    print("checking that a 6 dB louder LN file leaves the LP gain alone")
    write_conversion(tmp_path / "conversion_lp.txt", output=0.015)
    write_conversion(tmp_path / "conversion_ln.txt", output=0.03)
    code, figures, error = run_post(tmp_path)
    assert code == 0, error
    assert figures["gain_lp_db"] == pytest.approx(3.522, abs=0.005)


@pytest.mark.parametrize("case, message", [
    ("wrdata_garbled.txt", "not a number"),
    ("wrdata_transient.txt", "no vector v(rfp)"),
    (None, "missing"),
])
def test_lp_rejects(tmp_path, case, message):
    print(f"expecting the LP post script to fail on {case or 'a missing file'}")
    if case:
        shutil.copy(CASES / case, tmp_path / "conversion_lp.txt")
    code, figures, error = run_post(tmp_path)
    assert code != 0 and not figures
    assert message in error


def test_lp_rejects_a_bad_supply(tmp_path):
    write_conversion(tmp_path / "conversion_lp.txt")
    code, figures, error = run_post(tmp_path, vdd="-1.35")
    assert code == 2 and not figures
    assert "not a supply voltage" in error
