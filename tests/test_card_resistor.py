import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))
import card_resistor  # noqa: E402

DECK = """* res_xhigh_po_1p41 against temperature
.include {header}
Iforce 0 top DC 1u
Xbody top 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=20
.control
set num_threads=1
set wr_singlescale
dc temp -40 125 165
wrdata {output} v(top)
.endc
.end
"""

# model card of res_xhigh_po at 2 kohm/sq
TC1 = -1.47e-3 - 5e-7 * 2000.0
TC2 = 2.7e-6


def card(temperature):
    delta = temperature - 25.0
    return 1.0 + TC1 * delta + TC2 * delta ** 2


def resistance(header, folder):
    """R at -40, 25 and 125 C relative to 25 C."""
    ratios = []
    for name, temperatures in (("ends", "-40 125 165"), ("nominal", "25 25 1")):
        output = folder / f"{name}.txt"
        deck = folder / f"{name}.sp"
        deck.write_text(DECK.format(header=header, output=output).replace("-40 125 165", temperatures))
        subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True, timeout=60)
        rows = [line.split() for line in output.read_text().splitlines() if line.strip()]
        ratios.append([float(row[1]) for row in rows])
    (cold, hot), (nominal,) = ratios
    return cold / nominal, hot / nominal


@pytest.fixture(scope="module")
def kit_header(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    return card_resistor.write_corner_header(tmp_path_factory.mktemp("kit"), "tt")


def test_card_temperature_coefficient_restored(kit_header, tmp_path):
    header = card_resistor.restore_header(kit_header, tmp_path)
    cold, hot = resistance(header, tmp_path)
    assert card(-40) == pytest.approx(1.172, abs=0.001)
    assert card(125) == pytest.approx(0.780, abs=0.001)
    assert cold == pytest.approx(card(-40), rel=0.005)
    assert hot == pytest.approx(card(125), rel=0.005)


def test_kit_header_reads_flat(kit_header, tmp_path):
    cold, hot = resistance(kit_header, tmp_path)
    assert cold == pytest.approx(1.0, abs=0.001)
    assert hot == pytest.approx(1.0, abs=0.001)


def test_restored_file_keeps_corner_sheet_resistance(kit_header, tmp_path):
    card_resistor.restore_header(kit_header, tmp_path)
    kit = next(line.split()[1] for line in kit_header.read_text().splitlines() if "models_resistors" in line)
    text = (tmp_path / card_resistor.CARD_FILE).read_text()
    factor = "(1+(-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(temper-25)+(2.7e-6)*(temper-25)**2)"
    assert text.count(factor) == 1
    assert len(text.splitlines()) == len(Path(kit).read_text().splitlines())


def test_corner_header_swaps_resistor_spread(tmp_path):
    text = card_resistor.corner_header("ss", res="high", cap="high")
    assert "parameters_fet_ss.spice" in text
    assert "parameters_res_high.spice" in text and "parameters_res_nom.spice" not in text
    assert "res_high__cap_high.spice" in text
    with pytest.raises(card_resistor.CardError, match="unknown process corner 'nokit'"):
        card_resistor.corner_header("nokit")


def test_header_without_resistor_include_fails(kit_header, tmp_path):
    lines = [line for line in kit_header.read_text().splitlines() if "models_resistors" not in line]
    header = tmp_path / "no_resistor.spice"
    header.write_text("\n".join(lines) + "\n")
    with pytest.raises(card_resistor.CardError, match="no '.include .../continuous/models_resistors.spice'"):
        card_resistor.restore_header(header, tmp_path / "out")

    completed = subprocess.run([sys.executable, str(ROOT / "design" / "card_resistor.py"), str(header),
                                str(tmp_path / "out")], capture_output=True, text=True)
    assert completed.returncode != 0
    assert "models_resistors.spice" in completed.stderr


def test_header_with_two_resistor_includes_fails(kit_header, tmp_path):
    text = kit_header.read_text()
    line = next(line for line in text.splitlines() if "models_resistors" in line)
    header = tmp_path / "twice.spice"
    header.write_text(text + line + "\n")
    with pytest.raises(card_resistor.CardError, match="2 times"):
        card_resistor.restore_header(header, tmp_path / "out")


def test_resistor_file_without_body_fails(kit_header, tmp_path):
    kit = next(line.split()[1] for line in kit_header.read_text().splitlines() if "models_resistors" in line)
    text = Path(kit).read_text().replace("rbody t1 t2 resbody r = {", "rbody t1 t2 resbody r = ", 1)
    with pytest.raises(card_resistor.CardError, match="found 0"):
        card_resistor.restore_body(text)
    doubled = Path(kit).read_text().replace("rbody t1 t2 resbody r = {",
                                            "rbody t1 t2 resbody r = {1}\nrbody t1 t2 resbody r = {", 1)
    with pytest.raises(card_resistor.CardError, match="found 2"):
        card_resistor.restore_body(doubled)
