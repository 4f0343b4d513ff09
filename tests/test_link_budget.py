"""The link and wake budget (culwakeref budget) and its Table 6 generator, against hand values and garbled input.

Hand values are worked out in the comments beside them, from the numbers of Table 6, section 2.2 and Table 3 of
"Design of a SUN RF Transceiver for IEEE 802.15.4g" and from CODATA k = 1.380649e-23 J/K, c = 299792458 m/s.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from culwakeref import budget
from culwakeref.errors import InputError

ROOT = Path(__file__).resolve().parents[1]
PAPER = ROOT / "tests" / "fixtures" / "sun_paper.md"
GENERATOR = ROOT / "specs" / "table6_from_paper.py"
TABLE = ROOT / "specs" / "sun_option4_table6.csv"
LIMITS = ROOT / "signoff" / "bandgap.limits.toml"
TOL_DB = 0.1

# 10*log10(1.380649e-23 * 290 * 200e3 / 1e-3) = 10*log10(8.00776e-13) = -120.965 dBm
HAND_NOISE_DBM = -120.965
# noise + NF 10 + implementation loss 6 + required SNR 5, 8, 11 = -99.965, -96.965, -93.965 dBm
HAND_SENSITIVITY_DBM = (-99.965, -96.965, -93.965)
# 10 + 0 + 0 - 91.7 = -81.7 dBm
HAND_RX_POWER_DBM = (-81.7, -81.7, -81.7)
# -81.7 - (-99.965) = 18.265; 15.265; 12.265 dB
HAND_LINK_MARGIN_DB = (18.265, 15.265, 12.265)
# f = c * 10**(91.7/20) / (4*pi*1000 m) = 299792458 * 38459.2 / 12566.37 = 917.51 MHz
HAND_FREQ_91_7_DB_HZ = 917.51e6
# 20*log10(4*pi*1000*915e6/299792458) = 20*log10(38352.3) = 91.676 dB
HAND_LOSS_915_MHZ_DB = 91.676


def run(*args: str, cwd: Path) -> subprocess.CompletedProcess:
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, *args], capture_output=True, text=True, env=env, cwd=cwd, timeout=120)


def one_line(result: subprocess.CompletedProcess) -> str:
    lines = [line for line in result.stderr.splitlines() if line.strip()]
    assert result.returncode == 2, result.stdout + result.stderr
    assert len(lines) == 1, result.stderr
    return lines[0]


def garbled(tmp_path: Path, edit) -> Path:
    """A copy of the committed table with `edit` applied to its lines."""
    path = tmp_path / "table6.csv"
    path.write_text("\n".join(edit(TABLE.read_text().splitlines())) + "\n")
    return path


def drop_column(name: str):
    def edit(lines):
        index = lines[1].split(",").index(name)
        return [lines[0]] + [",".join(c for i, c in enumerate(line.split(",")) if i != index) for line in lines[1:]]
    return edit


def replace_in_row(key: str, old: str, new: str):
    return lambda lines: [line.replace(old, new) if line.startswith(key + ",") else line for line in lines]


def drop_row(key: str):
    return lambda lines: [line for line in lines if not line.startswith(key + ",")]


# --- Table 6 recomputed, against hand values ---

@pytest.fixture(scope="module")
def table():
    return budget.read_table(TABLE)


def test_noise_power_against_hand_value(table):
    computed = budget.link_rows(table)["noise_power"]
    assert all(abs(v - HAND_NOISE_DBM) < TOL_DB for v in computed), computed
    assert abs(budget.noise_dbm(200e3) - HAND_NOISE_DBM) < 0.001


def test_noise_at_300_k_is_seen():
    # 10*log10(300/290) = 0.147 dB: outside the 0.1 dB tolerance of the 290 K hand value
    noise_300 = budget.noise_dbm(200e3, temp_k=300.0)
    assert abs((noise_300 - budget.noise_dbm(200e3)) - 0.147) < 0.001
    assert abs(noise_300 - HAND_NOISE_DBM) > TOL_DB


def test_noise_scales_with_bandwidth():
    # twice the bandwidth: +3.01 dB; half: -3.01 dB
    assert abs(budget.noise_dbm(400e3) - HAND_NOISE_DBM - 3.010) < 0.001
    assert abs(budget.noise_dbm(100e3) - HAND_NOISE_DBM + 3.010) < 0.001


@pytest.mark.parametrize("key, hand", [("rx_sensitivity", HAND_SENSITIVITY_DBM), ("rx_power", HAND_RX_POWER_DBM),
                                       ("link_margin", HAND_LINK_MARGIN_DB)])
def test_derived_rows_against_hand_values(table, key, hand):
    computed = budget.link_rows(table)[key]
    assert len(computed) == 3
    assert all(abs(v - h) < TOL_DB for v, h in zip(computed, hand)), (computed, hand)


def test_derived_rows_follow_their_inputs(tmp_path):
    # path loss 91.7 -> 94.7: rx_power and link margin fall by 3 dB; sensitivity stays
    worse = budget.read_table(garbled(tmp_path, replace_in_row("path_loss", "91.7", "94.7")))
    computed = budget.link_rows(worse)
    assert all(abs(v - (h - 3)) < TOL_DB for v, h in zip(computed["rx_power"], HAND_RX_POWER_DBM))
    assert all(abs(v - (h - 3)) < TOL_DB for v, h in zip(computed["link_margin"], HAND_LINK_MARGIN_DB))
    assert all(abs(v - h) < TOL_DB for v, h in zip(computed["rx_sensitivity"], HAND_SENSITIVITY_DBM))


# --- where the table rounds, decided by comparing ---

@pytest.mark.parametrize("computed, printed, expected", [
    (-81.7, "-81.7", "agrees"),
    (10.004, "10", "agrees"),     # within 0.005 dB
    (10.006, "10", "rounds"),     # just past 0.005 dB, rounds to the printed 10
    (-120.965, "-121", "rounds"),
    (18.265, "18", "rounds"),
    (-120.51, "-121", "rounds"),
    (-120.49, "-121", "differs"),  # just past the rounding edge
    (18.265, "17", "differs"),
    (-81.7, "-81.8", "differs"),
])
def test_verdict(computed, printed, expected):
    assert budget.verdict(computed, printed) == expected


def test_table_rounds_noise_sensitivity_and_margin(table):
    computed = budget.link_rows(table)
    verdicts = {key: [budget.verdict(v, t) for v, t in zip(computed[key], table.rows[key].text)]
                for key in budget.DERIVED}
    assert verdicts == {"noise_power": ["rounds"] * 3, "rx_sensitivity": ["rounds"] * 3,
                        "rx_power": ["agrees"] * 3, "link_margin": ["rounds"] * 3}


def test_a_margin_off_by_one_is_reported_as_differs(tmp_path):
    path = garbled(tmp_path, replace_in_row("link_margin", ",18,", ",19,"))
    result = run("-m", "culwakeref.cli", "budget", "--table", str(path), cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    line = next(line for line in result.stdout.splitlines() if line.split()[:2] == ["link_margin", "0"])
    assert line.split()[2:] == ["differs", "rounds", "rounds"], line


# --- units ---

def test_noise_figure_in_dbm_is_reported(table):
    findings = {key: (printed, expected, kind) for key, printed, expected, kind in budget.unit_findings(table)}
    assert findings["noise_figure"] == ("dBm", "dB", "wrong unit")
    assert findings["bandwidth"] == ("KHz", "kHz", "spelling")
    assert set(findings) == {"noise_figure", "bandwidth"}


def test_noise_figure_in_db_is_not_reported(tmp_path):
    corrected = budget.read_table(garbled(tmp_path, replace_in_row("noise_figure", ",dBm,", ",dB,")))
    assert "noise_figure" not in [key for key, *_ in budget.unit_findings(corrected)]


def test_bandwidth_not_a_frequency_is_refused(tmp_path):
    path = garbled(tmp_path, replace_in_row("bandwidth", ",KHz,", ",dB,"))
    with pytest.raises(InputError, match="bandwidth: unit 'dB' is not a frequency"):
        budget.link_rows(budget.read_table(path))


# --- path loss against free space ---

def test_frequency_of_91_7_db_against_hand_value():
    assert abs(budget.freq_for_loss_hz(91.7, 1000.0) - HAND_FREQ_91_7_DB_HZ) < 1e6


def test_twice_the_distance_halves_the_frequency():
    ratio = budget.freq_for_loss_hz(91.7, 1000.0) / budget.freq_for_loss_hz(91.7, 2000.0)
    assert abs(ratio - 2.0) < 1e-9


def test_friis_loss_against_hand_value():
    assert abs(budget.friis_loss_db(915e6, 1000.0) - HAND_LOSS_915_MHZ_DB) < 0.01
    # 6.02 dB per doubling of distance or frequency
    assert abs(budget.friis_loss_db(915e6, 2000.0) - HAND_LOSS_915_MHZ_DB - 6.021) < 0.01


@pytest.mark.parametrize("label, metres", [("1Km Loss", 1000.0), ("2km Loss", 2000.0), ("500m Loss", 500.0)])
def test_distance_from_label(label, metres):
    assert budget.path_distance_m(label) == metres


def test_label_without_distance_is_refused():
    with pytest.raises(InputError, match="names no distance"):
        budget.path_distance_m("Path Loss")


# --- OFDM symbol ---

def test_symbol_periods_against_hand_values():
    # 1/8.3 kHz = 120.48 us; 1/10.416 kHz = 96.006 us; 96.006 * 1.25 = 120.008 us
    t_symbol, t_fft, t_guard = budget.symbol_periods_us(
        budget.SYMBOL_RATE_HZ, budget.SUBCARRIER_SPACING_HZ, budget.GUARD_FRACTION)
    assert abs(t_symbol - 120.48) < 0.01
    assert abs(t_fft - 96.01) < 0.01
    assert abs(t_guard - 120.01) < 0.01


# --- wake budget ---

@pytest.mark.parametrize("duty, mean, pd_share", [
    (1e-2, 1.19, 83.19),     # 0.01*20 + 0.99*1 = 1.19 uA; 0.99/1.19 = 83.19%
    (1e-3, 1.019, 98.04),    # 0.02 + 0.999 = 1.019 uA; 0.999/1.019 = 98.04%
    (1e-4, 1.0019, 99.80),   # 0.002 + 0.9999 = 1.0019 uA; 0.9999/1.0019 = 99.80%
])
def test_mean_current_against_hand_values(duty, mean, pd_share):
    assert abs(budget.mean_current_ua(duty, 20.0, 1.0) - mean) < 1e-6
    assert abs(budget.pd_share_pct(duty, 20.0, 1.0) - pd_share) < 0.01


@pytest.mark.parametrize("duties", [(1e-2, 1e-4), (1e-4, 1e-2)])
def test_greatest_mean_and_least_pd_share_in_either_order(duties):
    assert budget.greatest_mean_current(duties, 20.0, 1.0) == (1e-2, pytest.approx(1.19))
    assert budget.least_pd_share(duties, 20.0, 1.0) == (1e-2, pytest.approx(83.193, abs=0.001))


@pytest.mark.parametrize("duty", [0.0, 1.0])
def test_duty_at_the_limits_is_accepted(duty):
    assert budget.mean_current_ua(duty, 20.0, 1.0) == (20.0 if duty else 1.0)


@pytest.mark.parametrize("duty", [-1e-4, 1.0001])
def test_duty_past_the_limits_is_refused(duty):
    with pytest.raises(InputError, match="outside 0 to 1"):
        budget.mean_current_ua(duty, 20.0, 1.0)


def test_wake_limits_are_read_not_retyped(tmp_path):
    # startup 12 us instead of 10: 12 / 120.48 = 9.96% of one symbol
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace("max = 10\nat = {vdd = [1.08, 1.32], temp = [-40, 27, 85]}",
                                                 "max = 12\nat = {vdd = [1.08, 1.32], temp = [-40, 27, 85]}", 1))
    assert budget.read_limits(limits)["startup"].max == 12
    result = run("-m", "culwakeref.cli", "budget", "--limits", str(limits), cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert "within 12 us of PD release: 9.96% of one symbol" in result.stdout


@pytest.mark.parametrize("edit, names", [
    (lambda text: text.replace('name = "ipd"', 'name = "ipd_gone"'), "no [[spec]] row ipd"),
    (lambda text: text.replace('unit = "uA"\nmax = 20', 'unit = "mA"\nmax = 20'), "iq: unit 'mA'"),
    (lambda text: text.replace('unit = "uA"\nmax = 20', 'unit = "uA"\nmax = "20"'), "iq: max '20'"),
    (lambda text: text + "[[spec\n", "not TOML"),
])
def test_garbled_limits_are_refused(tmp_path, edit, names):
    limits = tmp_path / "limits.toml"
    limits.write_text(edit(LIMITS.read_text()))
    with pytest.raises(InputError, match=f"^{limits}: .*{re.escape(names)}"):
        budget.read_limits(limits)


# --- the generator ---

def test_generator_reproduces_the_committed_table(tmp_path):
    result = run(str(GENERATOR), str(PAPER), cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.encode() == TABLE.read_bytes()
    out = tmp_path / "table6.csv"
    assert run(str(GENERATOR), str(PAPER), "--out", str(out), cwd=tmp_path).returncode == 0
    assert out.read_bytes() == TABLE.read_bytes()


def test_generated_table_names_its_source():
    first = TABLE.read_text().splitlines()[0]
    assert first == ('# generated by specs/table6_from_paper.py from "Design of a SUN RF Transceiver for IEEE'
                     ' 802.15.4g", Table 6 (Calculated RX Sensitivity Level for Option 4); do not edit')


def test_antenna_gains_are_keyed_by_their_place_around_the_path_loss():
    keys = [line.split(",")[0] for line in TABLE.read_text().splitlines()[2:]]
    assert keys.index("tx_antenna_gain") < keys.index("path_loss") < keys.index("rx_antenna_gain")


@pytest.mark.parametrize("edit, names", [
    (lambda text: text.replace("[Table 6]", "[Table 9]"), "no '[Table 6]' caption"),
    (lambda text: text.replace("| NF(dBm)                 | 10    | 10    | 10    |",
                               "| NF(dBm)                 | 10    | 10    |"), "has 3 cells, the header 4"),
    (lambda text: text.replace("| NF(dBm)  ", "| NF dBm  "), "is not NAME(UNIT)"),
    (lambda text: text.replace("| Link Margin(dB) ", "| Link Budget(dB) "), "'Link Budget' has no key"),
    (lambda text: text.replace("## Design of", "# Design of"), "no English title line"),
])
def test_generator_on_a_garbled_paper_fails_with_one_line(tmp_path, edit, names):
    paper = tmp_path / "paper.md"
    edited = edit(PAPER.read_text())
    assert edited != PAPER.read_text()
    paper.write_text(edited)
    out = tmp_path / "table6.csv"
    line = one_line(run(str(GENERATOR), str(paper), "--out", str(out), cwd=tmp_path))
    assert names in line, line
    assert not out.exists()


def test_generator_on_a_missing_file_fails_with_one_line(tmp_path):
    assert "cannot read" in one_line(run(str(GENERATOR), str(tmp_path / "none.md"), cwd=tmp_path))


# --- garbled table: read_table and the command line ---

GARBLED = [
    (drop_column("MCS5"), "column MCS5 missing"),
    (drop_column("unit"), "column unit missing"),
    (replace_in_row("path_loss", "91.7,91.7,91.7", "91.7,9l.7,91.7"), "key path_loss, column MCS5: cell '9l.7'"),
    (replace_in_row("required_snr", ",11", ",nan"), "key required_snr, column MCS6: cell 'nan'"),
    (replace_in_row("bandwidth", ",200,200,200", ",200,,200"), "key bandwidth, column MCS5: cell ''"),
    (drop_row("noise_figure"), "key noise_figure missing"),
    (lambda lines: lines + [lines[-1]], "key rx_sensitivity twice"),
    (lambda lines: lines + ["rx_gain,G,dB,1,1,1"], "key 'rx_gain' is not a row"),
    (lambda lines: lines[:2] + [lines[2] + ",1"] + lines[3:], "line 3 has 7 cells, the header 6"),
    (lambda lines: lines[1:], "first line is not the comment"),
]


@pytest.mark.parametrize("edit, names", GARBLED)
def test_garbled_table_is_refused(tmp_path, edit, names):
    path = garbled(tmp_path, edit)
    with pytest.raises(InputError, match=f"^{path}: .*{re.escape(names)}"):
        budget.read_table(path)


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(InputError, match="cannot read the table"):
        budget.read_table(tmp_path / "none.csv")


@pytest.mark.parametrize("edit, names", GARBLED[:1] + GARBLED[2:3] + GARBLED[5:6])
def test_command_line_on_a_garbled_table_exits_2(tmp_path, edit, names):
    path = garbled(tmp_path, edit)
    result = run("-m", "culwakeref.cli", "budget", "--table", str(path), cwd=tmp_path)
    line = one_line(result)
    assert names in line and str(path) in line, line
    assert result.stdout == ""


def test_command_line_on_a_missing_table_exits_2(tmp_path):
    line = one_line(run("-m", "culwakeref.cli", "budget", "--table", str(tmp_path / "none.csv"), cwd=tmp_path))
    assert "none.csv" in line, line


# --- the whole report ---

def test_command_line_prints_the_budget(tmp_path):
    result = run("-m", "culwakeref.cli", "budget", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    out = result.stdout
    lines = out.splitlines()
    assert lines[0] == ('Link and wake budget: "Design of a SUN RF Transceiver for IEEE 802.15.4g", Table 6'
                        ' (Calculated RX Sensitivity Level for Option 4)')
    rows = {line.split()[0]: line.split()[2:] for line in lines if line.split()[:2] in (
        ["rx_sensitivity", "dBm"], ["link_margin", "dB"])}
    assert rows["rx_sensitivity"] == ["-99.96", "-100.00", "+0.04", "-96.96", "-97.00", "+0.04",
                                      "-93.96", "-94.00", "+0.04"]
    assert rows["link_margin"] == ["18.26", "18.00", "+0.26", "15.26", "15.00", "+0.26",
                                   "12.26", "12.00", "+0.26"]
    assert any(line.startswith("frequency it implies (MHz)") and line.split()[-3:] == ["917.5"] * 3
               for line in lines), out
    assert any(line.startswith("symbol period, 1 / 8.3 kHz") and line.endswith("120.48 us") for line in lines)
    assert any(line.startswith("FFT period, 1 / 10.416 kHz") and line.endswith("96.01 us") for line in lines)
    assert any(line.startswith("FFT period with a 0.25 guard") and line.endswith("120.01 us") for line in lines)
    assert "VREF within 1% within 10 us of PD release: 8.30% of one symbol (120.48 us)" in out
    assert [line.split() for line in lines if line.split()[:1] in (["1%"], ["0.1%"], ["0.01%"])] == [
        ["1%", "1.1900", "83.19"], ["0.1%", "1.0190", "98.04"], ["0.01%", "1.0019", "99.80"]]
    assert "noise_figure         NF                    dBm      dB        wrong unit" in out
    assert "Compared, not gated" in out
