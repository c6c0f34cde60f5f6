import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design"))
import centring  # noqa: E402
import netlist_edits as edits  # noqa: E402
import slope_shares  # noqa: E402

CORE = """.subckt core vdd vss pbias a b pcas pd_hv pd_hv_b
XM1[1] a b vss vss sky130_fd_pr__nfet_g5v0d10v5 L=5 W=32.85 nf=1 ad=9.527
+ sa=0 sb=0 sd=0 mult=1 m=1
XM1[0] a b vss vss sky130_fd_pr__nfet_g5v0d10v5 L=5 W=32.85 nf=1 ad=9.527 sa=0 sb=0 sd=0 mult=1 m=1
XM4[0] m4_drain pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
XR1 vss b vss sky130_fd_pr__res_xhigh_po_0p35 L=14.2 mult=1 m=1
XCcomp a vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
.ends
"""


def cells():
    return {"core": edits.logical_lines(CORE)}


def test_continuations_and_quoted_parameters_are_read():
    lines = edits.logical_lines(CORE)
    first = edits.parse_device(lines[1])
    assert first.nodes == ["a", "b", "vss", "vss"] and first.params["mult"] == "1"
    pmos = edits.parse_device(lines[3])
    assert pmos.params["ad"] == "'int((nf+1)/2) * W/nf * 0.29'"
    assert edits.parse_device(".ends") is None
    with pytest.raises(edits.EditError):
        edits.parse_device("XM9 a b c d sky130_fd_pr__nfet_g5v0d10v5 L=1 stray")


def test_gate_sources_lower_an_nmos_and_raise_a_pmos():
    edited = cells()
    moved = edits.offset_gates(edited, lambda cell, device: True, lambda device: 0.02)
    assert moved == 3
    text = "\n".join(edited["core"])
    # the two M1 units share one source, and every source sits inside the subcircuit
    assert text.count("Vgate_shift_0 gate_shift_0 b DC -0.02") == 1
    assert "Vgate_shift_1 gate_shift_1 pbias DC 0.02" in text
    assert text.index(".subckt") < text.index("Vgate_shift_0") < text.index(".ends")
    assert "XM4[0] m4_drain gate_shift_1 vdd vdd" in text


def test_sheet_step_scales_the_resistor_with_its_tc1():
    edited = cells()
    assert edits.step_sheet(edited, lambda cell, device: device.name == "XR1", 2300) == 1
    text = "\n".join(edited["core"])
    assert "XR1 sheet_step_0 b vss sky130_fd_pr__res_xhigh_po_0p35" in text
    source = next(line for line in edited["core"] if line.startswith("Bsheet_step_0"))
    assert source.startswith("Bsheet_step_0 vss sheet_step_0 V = (1.15*(1+(-0.00262)")
    assert source.endswith("*V(sheet_step_0,b)")


def test_kit_steps_follow_the_delvto_expressions():
    # M1 at ss: 20 mV times the kit's length and width factors
    assert edits.threshold_step(edits.NMOS, "ss", 5, 32.85) == pytest.approx(0.02046, abs=2e-5)
    # a 1/20 um PMOS unit: 37 mV of |V_TP| at ss, opposite at ff, 74 mV at sf
    assert edits.threshold_step(edits.PMOS, "ss", 20, 1) == pytest.approx(0.0371, abs=1e-4)
    assert edits.threshold_step(edits.PMOS, "ff", 20, 1) == pytest.approx(-0.0371, abs=1e-4)
    assert edits.threshold_step(edits.PMOS, "sf", 20, 1) == pytest.approx(0.0741, abs=1e-4)
    assert edits.kit_sheet("high") == 2300 and edits.kit_sheet("low") == 1700


def test_run_without_a_figure_fails():
    text = "drift_card tt vdd=5.0: best=15, drift_pct=2.19\n"
    with pytest.raises(edits.EditError):
        edits.read_run(text, "drift_card", "tt", edits.DRIFT_FIGURES)
    with pytest.raises(edits.EditError):
        edits.read_run("nothing\n", "drift_card", "tt", ("drift_pct",))
    assert edits.read_run(text, "drift_card", "tt", ("drift_pct",))["best"] == 15


def test_candidate_core_changes_m1_and_r1_only():
    base = cells()
    fewer = centring.edit_core(base, centring.Candidate(1, 1.03))
    assert sum(line.startswith("XM1[") for line in fewer["core"]) == 1
    assert any(line.startswith("XR1 vss b vss sky130_fd_pr__res_xhigh_po_0p35 L=14.63") for line in fewer["core"])
    more = centring.edit_core(base, centring.Candidate(3, 1.0))
    assert sorted(line.split()[0] for line in more["core"] if line.startswith("XM1[")) == ["XM1[0]", "XM1[1]", "XM1[2]"]
    assert base == cells()


def test_measured_tilts_need_every_pairing():
    rows = [f"| {pairing} | 5.000 uA | 16 | 3.00% | {index / 10:+.2f}% | 2.00% |"
            for index, pairing in enumerate(slope_shares.PAIRINGS)]
    tilts, commit = slope_shares.measured_tilts("at commit abc1234, by\n" + "\n".join(rows))
    assert tilts["ss, res nom"] == 0.0 and commit == "abc1234"
    with pytest.raises(edits.EditError):
        slope_shares.measured_tilts("\n".join(rows[1:]))


def test_section_is_replaced_or_added():
    text = "# Drift\n\n## Runs\n\nold\n\n## What the runs show\n\nend\n"
    added = slope_shares.replace_section(text, "## Slope shares\n\nnew\n")
    assert added.index("## Slope shares") < added.index("## What the runs show")
    again = slope_shares.replace_section(added, "## Slope shares\n\nnewer\n")
    assert "newer" in again and "\nnew\n" not in again and again.count("## Slope shares") == 1


def test_two_offsets_on_the_same_cells_keep_distinct_sources():
    edited = cells()
    edits.offset_gates(edited, lambda cell, device: device.model == edits.NMOS, lambda device: 0.02)
    edits.offset_gates(edited, lambda cell, device: device.model == edits.PMOS, lambda device: 0.04)
    names = [line.split()[0] for line in edited["core"] if line.startswith("V")]
    assert names == sorted(set(names), key=names.index) and len(names) == 2
