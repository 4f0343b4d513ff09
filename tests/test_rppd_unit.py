"""The unit resistance that the parameters state (sheet value) against the kit's rppd model in ngspice."""
from pathlib import Path

from culwakeref.bandgap.params import RppdArrayParams
from culwakeref.ngspice import Deck, run_batch

DECK = Path(__file__).parent / "cases" / "rppd_unit.sp"


def test_unit_ohm_against_ngspice(tmp_path):
    # The project's runner: the kit's .spiceinit in the run folder, PDK=ihp-sg13g2 whatever the caller's says.
    [result] = run_batch([Deck("rppd_unit", DECK.read_text(), figures=("r_unit_ohm",))], tmp_path)
    r_sim = result.figures["r_unit_ohm"]
    r_hand = RppdArrayParams().unit_ohm   # 260 ohm/sq x 26 um / 0.5 um = 13520 ohm
    # The model widens w by 6 nm and adds head resistance: 1.3% apart here; 3% still catches a factor of 2.
    assert abs(r_sim / r_hand - 1) < 0.03, (r_sim, r_hand)
