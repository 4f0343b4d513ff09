"""The unit resistance that the parameters state (sheet value) against the kit's rppd model in ngspice."""
import os
import re
import shutil
import subprocess
from pathlib import Path

from culwakeref.bandgap.params import RppdArrayParams
from culwakeref.kit import KIT_NAME, pdk_root

DECK = Path(__file__).parent / "cases" / "rppd_unit.sp"


def test_unit_ohm_against_ngspice(tmp_path):
    shutil.copy(pdk_root() / KIT_NAME / "libs.tech" / "ngspice" / ".spiceinit", tmp_path / ".spiceinit")
    shutil.copy(DECK, tmp_path / DECK.name)
    # PDK is the kit's whatever the caller's environment says (this machine sets another); HOME empty.
    env = dict(os.environ, PDK=KIT_NAME, HOME=str(tmp_path))
    run = subprocess.run(["ngspice", "-b", DECK.name], cwd=tmp_path, env=env, capture_output=True, text=True,
                         timeout=120)
    found = re.search(r"^r_unit_ohm\s*=\s*(\S+)", run.stdout, re.M)
    assert run.returncode == 0 and found, f"ngspice printed no r_unit_ohm in {tmp_path}:\n{run.stdout[-2000:]}"
    r_sim = float(found.group(1))
    r_hand = RppdArrayParams().unit_ohm   # 260 ohm/sq x 26 um / 0.5 um = 13520 ohm
    # The model widens w by 6 nm and adds head resistance: 1.3% apart here; 3% still catches a factor of 2.
    assert abs(r_sim / r_hand - 1) < 0.03, (r_sim, r_hand)
