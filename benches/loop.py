"""Loop gain of the core at two probes, on the resistor with the model card's body coefficient.

The core's loops share no single node: the M1-M2 loop (a, M2, b, M1) never passes pbias, and the
M4-cascode loop (M4, MCASCODE4, pbias) never passes node a. So the core's netlist gets two probes,
one in the wire into M2's gate and one in the wire into M4's gates, each breaking only that wire,
and each probe is run twice, with a voltage injected in series and with a current injected into
its node (Middlebrook's general method). The devices are found by their terminals, because in a
sign-off run the core is its extracted layout.

Sign of the loop gain T: positive at low frequency for a negative-feedback loop, so that the
closed loop goes as 1/(1 + T) and T = -1 is the edge of oscillation. The phase is unwrapped from
0 degrees, or from -180 where T is negative at low frequency. That is the case at the M4-gate
probe: with M4's gates cut from pbias, M4 is a fixed current source, and the self-bias loop alone
makes pbias regenerative, so T starts near -1/(return ratio) and the closed core is stable because
the loop encircles -1 once the other way. In both cases the phase margin is 180 degrees plus the
unwrapped phase where |T| falls through 1, and the gain margin is -|T| in dB where the phase
passes -180 degrees with |T| below 1: how far the loop's gain may rise before it oscillates.

The self-bias loop (M2, M4, pbias, M3 back into node a) is positive and rides inside the M1-M2
loop, whose gain dominates at the M2-gate probe. Its return ratio is read at the same probe at
1 Hz with node a held: the current that MCASCODE3 returns into node a over the current that M1
takes from it. It is positive for positive feedback, and below 1 for a self-biased point that
holds; the loop gain at the probe is then about the M1-M2 loop's gain times (1 - return ratio).
"""
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))
sys.path.insert(0, str(ROOT / "benches"))
import card_deck  # noqa: E402
import card_header  # noqa: E402
import settle  # noqa: E402
from netlist_edits import logical_lines  # noqa: E402

DECK = ROOT / "benches" / "loop.sp"
# M4[57:0] in the core's schematic
M4_UNITS = 58
# The operating point as the DC fixture's code sweep judges it, with I2 in place of the output
# current, and the output inside the range that the trim captures
CAPTURE = {
    "op_b_v": (0.1, 1.5),
    "op_pbias_v": (0.5, 6.0),
    "op_i2_ua": (0.5, 30.0),
    "op_iout_ua": settle.CAPTURE_UA,
}
# The kick's gate is held at vss by Mdisable once the core runs; the kick conducts near 0.7 V
KICK_OFF_V = 0.05


class LoopError(Exception):
    pass


@dataclass(frozen=True)
class Mos:
    index: int
    name: str
    kind: str
    drain: str
    gate: str
    source: str

    def diffusions(self):
        return {self.drain, self.source}


def subckt_span(lines, name):
    """First and last line index of one .subckt, the .ends included."""
    starts = [i for i, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{name}\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise LoopError(f"expected one .subckt {name} in the netlist, found {len(starts)}")
    end = next((i for i in range(starts[0] + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[i], re.IGNORECASE)), None)
    if end is None:
        raise LoopError(f"no .ends for .subckt {name}")
    return starts[0], end


def transistors(lines, span):
    """The MOS devices of a subcircuit, as instances of the kit's nfet and pfet subcircuits."""
    found = []
    for index in range(span[0] + 1, span[1]):
        words = lines[index].split()
        if not words or words[0][0] not in "xXmM":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        model = positional[-1].lower() if positional else ""
        kind = "n" if "nfet" in model else "p" if "pfet" in model else None
        if kind and len(positional) == 5:
            drain, gate, source, _ = positional[:4]
            found.append(Mos(index, words[0], kind, drain, gate, source))
    return found


def only(devices, what):
    if len(devices) != 1:
        raise LoopError(f"expected one {what} in the core, found {len(devices)}")
    return devices[0]


def core_devices(lines, span, m4_units=M4_UNITS):
    """M2, M4's units, M1's units and MCASCODE3, found by their terminals and counted."""
    mos = transistors(lines, span)
    m2 = only([m for m in mos if m.kind == "n" and m.gate == "a" and "b" in m.diffusions()], "NMOS with gate a and source b (M2)")
    cascode4 = only([m for m in mos if m.kind == "p" and m.gate == "pcas" and "pbias" in m.diffusions()],
                    "PMOS with gate pcas and drain pbias (MCASCODE4)")
    m4_net = (cascode4.diffusions() - {"pbias"}).pop()
    m4 = [m for m in mos if m.kind == "p" and m.gate == "pbias" and m.diffusions() == {"vdd", m4_net}]
    if len(m4) != m4_units:
        raise LoopError(f"expected {m4_units} PMOS units with gate pbias between vdd and {m4_net} (M4), found {len(m4)}")
    m1 = [m for m in mos if m.kind == "n" and m.gate == "b" and m.diffusions() == {"a", "vss"}]
    if not m1:
        raise LoopError("no NMOS with gate b between a and vss (M1) in the core")
    cascode3 = only([m for m in mos if m.kind == "p" and m.gate == "pcas" and "a" in m.diffusions()],
                    "PMOS with gate pcas and drain a (MCASCODE3)")
    return m2, m4, m1, cascode3


def rewired(line, old, new, positions):
    """The device line with the node old replaced by new at the given node positions (1 = drain)."""
    words = line.split()
    for position in positions:
        if words[position] == old:
            words[position] = new
    return " ".join(words)


def diffusion_position(device, net):
    return 1 if device.drain == net else 3


PROBES = [
    "* loop probes added by benches/loop.py",
    "vloop_m2 loop_m2_node a dc 0 ac 0",
    "iloop_m2 vss loop_m2_node dc 0 ac 0",
    "vload_m2 loop_m2_node loop_m2_gate dc 0",
    "vloop_m4 loop_m4_node pbias dc 0 ac 0",
    "iloop_m4 vss loop_m4_node dc 0 ac 0",
    "vload_m4 loop_m4_node loop_m4_gate dc 0",
    "vloop_i1 a loop_m1_drain dc 0",
    "vloop_i2 loop_m2_source b dc 0",
    "vloop_i3 loop_m3_drain a dc 0",
    "cloop_hold a vss 1e-21",
]


def insert_probes(text, m4_units=M4_UNITS):
    """The netlist with the core's probes and ammeters in place, and what was found."""
    lines = logical_lines(text)
    span = subckt_span(lines, "core")
    body = " ".join(lines[span[0] : span[1]]).split()
    taken = sorted({word for word in body if word.lower().startswith(("loop_", "vloop_", "iloop_", "vload_", "cloop_"))})
    if taken:
        raise LoopError(f"the core already holds the probe names {', '.join(taken)}")
    m2, m4, m1, cascode3 = core_devices(lines, span, m4_units)
    lines[m2.index] = rewired(lines[m2.index], "a", "loop_m2_gate", [2])
    lines[m2.index] = rewired(lines[m2.index], "b", "loop_m2_source", [diffusion_position(m2, "b")])
    for unit in m4:
        lines[unit.index] = rewired(lines[unit.index], "pbias", "loop_m4_gate", [2])
    for unit in m1:
        lines[unit.index] = rewired(lines[unit.index], "a", "loop_m1_drain", [diffusion_position(unit, "a")])
    lines[cascode3.index] = rewired(lines[cascode3.index], "a", "loop_m3_drain", [diffusion_position(cascode3, "a")])
    lines[span[1] : span[1]] = PROBES
    return "\n".join(lines) + "\n", {"m2": 1, "m4": len(m4), "m1": len(m1)}


def check_operating_point(values):
    """The reasons why the operating point is not the core's running state; empty if it is."""
    reasons = []
    for name, (low, high) in CAPTURE.items():
        if name not in values:
            reasons.append(f"the deck printed no {name}")
        elif not low <= values[name] <= high:
            reasons.append(f"{name} = {values[name]:.4g} lies outside {low:g} to {high:g}")
    if "op_kick_v" not in values:
        reasons.append("the deck printed no op_kick_v")
    elif abs(values["op_kick_v"]) > KICK_OFF_V:
        reasons.append(f"the kick's gate sits at {values['op_kick_v']:.4g} V, not at vss")
    return reasons


def middlebrook(v_driver, v_load, i_driver, i_load):
    """Loop gain from a voltage run (the voltages on both sides of the series source) and a
    current run (the currents from the probe's node into the driver side and into the load side):
    T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v_driver / v_load, Ti = i_driver / i_load."""
    tv = -v_driver / v_load
    ti = i_driver / i_load
    return (tv * ti - 1) / (tv + ti + 2)


def bode(loop_gain):
    """Magnitude in dB and phase in degrees, unwrapped from a low-frequency phase between -270 and
    90 degrees: near 0 for a loop that is negative at low frequency, near -180 for a positive one."""
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360 * math.ceil((phase[0] - 90) / 360)
    return 20 * np.log10(np.abs(loop_gain)), phase


def crossings(freq_hz, values, level):
    """Frequencies (log-interpolated) and indices where values pass level, either way."""
    found = []
    for k in range(len(values) - 1):
        a, b = values[k] - level, values[k + 1] - level
        if a == 0 or a * b < 0:
            share = a / (a - b)
            found.append((10 ** (math.log10(freq_hz[k]) + share * math.log10(freq_hz[k + 1] / freq_hz[k])), k, share))
    return found


def margins(freq_hz, magnitude_db, phase_deg):
    """Phase margin, gain margin, crossover and low-frequency gain of one loop. A loop without a
    unity-gain crossover in the sweep fails, as no high-gain loop may. The worst of several
    crossings counts. Without a phase crossing of -180 degrees below unity gain in the sweep the
    gain margin is -|T| at the sweep's top, the least it can be there, and flagged."""
    freq_hz, magnitude_db, phase_deg = map(np.asarray, (freq_hz, magnitude_db, phase_deg))
    if len(freq_hz) < 2 or np.any(np.diff(freq_hz) <= 0):
        raise LoopError("the sweep needs at least two rising frequencies")
    if not (np.all(np.isfinite(magnitude_db)) and np.all(np.isfinite(phase_deg))):
        raise LoopError("the loop gain holds a value that is not a number")
    if magnitude_db[0] <= 0:
        raise LoopError(f"the loop gain starts at {magnitude_db[0]:.3g} dB, below 1, so it has no unity-gain crossover")
    unity = crossings(freq_hz, magnitude_db, 0.0)
    if not unity:
        raise LoopError(f"the loop gain stays above 1 up to {freq_hz[-1]:.3g} Hz: no unity-gain crossover in the sweep")
    phase_margins = [180 + phase_deg[k] + share * (phase_deg[k + 1] - phase_deg[k]) for _, k, share in unity]
    worst = int(np.argmin(phase_margins))
    turns = range(-180, int(np.floor(phase_deg.min())) - 1, -360)
    reversal = [-(magnitude_db[k] + share * (magnitude_db[k + 1] - magnitude_db[k]))
                for level in turns for _, k, share in crossings(freq_hz, phase_deg, level)]
    reversal = [margin for margin in reversal if margin > 0]
    if reversal:
        gain_margin, bounded = min(reversal), False
    else:
        gain_margin, bounded = -float(magnitude_db[-1]), True
    return {
        "pm_deg": float(phase_margins[worst]),
        "gm_db": float(gain_margin),
        "fc_hz": float(unity[worst][0]),
        "dc_db": float(magnitude_db[0]),
        "crossovers": len(unity),
        "gm_bounded": bounded,
    }


def read_loop_gain(path):
    """Columns frequency, magnitude in dB and phase in degrees of a loop-gain table."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words[:3]])
        except ValueError:
            raise LoopError(f"{path}:{number}: not a frequency, magnitude and phase: {line.strip()[:60]!r}") from None
        if len(words) < 3:
            raise LoopError(f"{path}:{number}: fewer than three columns")
    if not rows:
        raise LoopError(f"{path}: no rows")
    table = np.array(rows)
    return table[:, 0], table[:, 1], table[:, 2]


def probe_loop_gain(folder, probe):
    freq, (v_driver, v_load) = card_deck.read_wrdata(folder / f"loop_{probe}_voltage.txt", 2, columns=3)
    freq_i, (i_driver, i_load) = card_deck.read_wrdata(folder / f"loop_{probe}_current.txt", 2, columns=3)
    if len(freq) != len(freq_i) or np.any(freq != freq_i):
        raise LoopError(f"the two runs of probe {probe} do not share their frequencies")
    return freq, middlebrook(v_driver, v_load, i_driver, i_load)


def main():
    try:
        _, netlist, folder = card_deck.environment()
        probed, counts = insert_probes(netlist.read_text())
        probed_path = (folder / "loop_netlist.spice").resolve()
        probed_path.write_text(probed)
        output = card_deck.run(DECK, probed_path, "loop")
    except KeyError as missing:
        print(f"loop: {missing.args[0]}", file=sys.stderr)
        return 2
    except (LoopError, *card_deck.ERRORS) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print(f"loop: probes on M2 and {counts['m4']} M4 units, ammeters on {counts['m1']} M1 units")

    values = {name: float(value) for name, value in card_header.figures_of(output) if name.startswith("op_")}
    reasons = check_operating_point(values)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    if reasons:
        print("loop: the operating point is not the running core, so its AC runs are not read: " + "; ".join(reasons), file=sys.stderr)
        return 1

    try:
        sweeps = {probe: probe_loop_gain(folder, probe) for probe in ("m2", "m4")}
        freq = sweeps["m2"][0]
        if len(freq) != len(sweeps["m4"][0]) or np.any(freq != sweeps["m4"][0]):
            raise LoopError("the two probes do not share their frequencies")
        curves = {probe: bode(loop_gain) for probe, (_, loop_gain) in sweeps.items()}
        np.savetxt(folder / "loop_gain.txt", np.column_stack([freq, *curves["m2"], *curves["m4"]]), fmt="%.6e",
                   header="loop gain written by benches/loop.py\nfrequency_hz m2_db m2_deg m4_db m4_deg")
        figures = {}
        for probe, (magnitude_db, phase_deg) in curves.items():
            try:
                figures[probe] = margins(freq, magnitude_db, phase_deg)
            except LoopError as error:
                raise LoopError(f"probe {probe}: {error}") from None
        _, (i3, i1) = card_deck.read_wrdata(folder / "loop_return.txt", 2, columns=3)
        return_ratio = (i3[0] / i1[0]).real
        if not math.isfinite(return_ratio):
            raise LoopError(f"M1 takes {abs(i1[0]):.3g} A/V from node a, so no return ratio")
    except (LoopError, card_deck.TableError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    for probe, figure in figures.items():
        if figure["gm_bounded"]:
            print(f"loop: probe {probe} has no phase crossing of -180 degrees up to {freq[-1]:.3g} Hz; gm_{probe}_db is -|T| there")
        print(f"pm_{probe}_deg = {figure['pm_deg']:.4g}")
        print(f"gm_{probe}_db = {figure['gm_db']:.4g}")
        print(f"fc_{probe}_hz = {figure['fc_hz']:.4g}")
        print(f"dc_gain_{probe}_db = {figure['dc_db']:.4g}")
        print(f"crossovers_{probe} = {figure['crossovers']}")
    print(f"return_ratio = {return_ratio:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
