"""Every leaf schematic's netlist against its reference, the netlist from before it was drawn with wires.

xschem netlists each block's present schematic, which must match its reference in
tests/cases/schematic_netlists: the same subcircuit ports in order, the same devices with the same
models and parameters, and the same connections. An internal net may carry another name: nets are
paired by their signatures, the set of device pins that each one joins, and a port must keep its own
signature. Devices are matched by instance name; a name changed by a redraw goes in RENAMED with the
reason. A missing netlist or a line that the reader does not know fails.
"""

import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))
import netlist_edits as edits  # noqa: E402

REFERENCES = ROOT / "tests" / "cases" / "schematic_netlists"
CASES = ROOT / "tests" / "cases" / "schematic_compare"
BLOCKS = sorted(path.stem for path in (ROOT / "xschem").glob("*.sch"))

# Present instance name: reference instance name. None so far: every redraw kept its names.
RENAMED = {}

# Devices replaced by design after the redraw, as {block: {reference device: (present device, model,
# parameters, the reference device's pins that the present one joins, in order)}}. The vccd
# detector's PMOS gate capacitor became a MIM capacitor once its drawn layout showed that its wiring
# let the presets rise only at 1.4 V of vdd (Design failures, "The vccd detector's presets late on
# the drawn layout"): the top plate on the gate's net, sense, the bottom plate on the drain's, vdd.
REPLACED = {
    "vccd_detect": {
        "XMp_cap": ("XCsense", "sky130_fd_pr__cap_mim_m3_1", {"W": "5", "L": "5", "MF": "1", "m": "1"}, (1, 0)),
    },
}


class NetlistError(Exception):
    pass


@dataclass
class Netlist:
    name: str = ""
    ports: list = field(default_factory=list)
    pininfo: list = field(default_factory=list)
    devices: dict = field(default_factory=dict)


def read_netlist(text):
    """One subcircuit of kit devices; any other line than a comment fails."""
    netlist, ended = Netlist(), False
    for line in edits.logical_lines(text):
        words = line.split()
        if not words or (words[0].startswith("*") and words[0] != "*.PININFO"):
            continue
        if ended:
            raise NetlistError(f"line after .ends: {line}")
        if words[0].lower() == ".subckt":
            if netlist.name:
                raise NetlistError(f"second subcircuit: {line}")
            netlist.name, netlist.ports = words[1], words[2:]
        elif words[0] == "*.PININFO":
            netlist.pininfo = words[1:]
        elif words[0].lower() == ".ends":
            ended = True
        else:
            try:
                device = edits.parse_device(line)
            except edits.EditError as error:
                raise NetlistError(str(error)) from error
            if device is None or not netlist.name:
                raise NetlistError(f"unparsed line: {line}")
            if device.name in netlist.devices:
                raise NetlistError(f"device {device.name} twice")
            netlist.devices[device.name] = device
    if not netlist.name or not ended:
        raise NetlistError("no complete .subckt ... .ends")
    return netlist


def signatures(netlist, key):
    """Each net's signature: the (reference device name, pin index) pairs that it joins."""
    joined = {port: set() for port in netlist.ports}
    for name, device in netlist.devices.items():
        for pin, net in enumerate(device.nodes):
            joined.setdefault(net, set()).add((key(name), pin))
    return {net: frozenset(pins) for net, pins in joined.items()}


def compare(reference, present, renamed=RENAMED):
    """The differences between the reference and the present netlist, as sentences; none if they match."""
    differences = []
    if present.name != reference.name or present.ports != reference.ports:
        differences.append(f"subcircuit {present.name} {present.ports}, reference {reference.name} {reference.ports}")
    if present.pininfo != reference.pininfo:
        differences.append(f"pin directions {present.pininfo}, reference {reference.pininfo}")
    present_names = {renamed.get(name, name): name for name in present.devices}
    for name in sorted(set(reference.devices) - set(present_names)):
        differences.append(f"{name} is missing")
    for name in sorted(set(present_names) - set(reference.devices)):
        differences.append(f"{present_names[name]} is not in the reference")
    for name in sorted(set(reference.devices) & set(present_names)):
        old, new = reference.devices[name], present.devices[present_names[name]]
        if (new.model, new.params, len(new.nodes)) != (old.model, old.params, len(old.nodes)):
            differences.append(f"{new.name}: {new.model} {new.params}, reference {old.model} {old.params}")
    if differences:
        return differences
    old_nets = signatures(reference, lambda name: name)
    new_nets = signatures(present, lambda name: renamed.get(name, name))
    paired = {signature: net for net, signature in new_nets.items()}
    for net, signature in sorted(old_nets.items()):
        if signature not in paired:
            pins = ", ".join(f"{name} pin {pin}" for name, pin in sorted(signature))
            differences.append(f"no net joins exactly what {net} joins ({pins})")
        elif net in reference.ports and paired[signature] != net:
            differences.append(f"port {net} is {paired[signature]} here")
    if len(new_nets) != len(old_nets):
        differences.append(f"{len(new_nets)} nets, reference {len(old_nets)}")
    return differences


def netlist_schematic(block, folder):
    """The block's netlist, written by xschem from its present schematic as the Makefile does."""
    rcfile = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/xschem/xschemrc"
    assert rcfile.is_file(), f"no xschem setup of the kit at {rcfile}"
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    run = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "-o", str(folder),
         "--tcl", "set top_is_subckt 1; set undo_type memory", str(ROOT / "xschem" / f"{block}.sch")],
        capture_output=True, text=True, timeout=120)
    netlist = folder / f"{block}.spice"
    assert netlist.is_file() and netlist.stat().st_size, f"xschem wrote no netlist for {block}: {run.stdout}{run.stderr}"
    return netlist.read_text()


def test_every_block_has_a_reference():
    assert len(BLOCKS) == 8
    assert sorted(path.stem for path in REFERENCES.glob("*.spice")) == BLOCKS


@pytest.mark.parametrize("block", BLOCKS)
def test_schematic_netlist_matches_its_reference(block, tmp_path):
    reference = replace(read_netlist((REFERENCES / f"{block}.spice").read_text()), REPLACED.get(block, {}))
    present = read_netlist(netlist_schematic(block, tmp_path))
    assert compare(reference, present) == []


def replace(netlist, changes):
    """The reference with the devices replaced after the redraw; each replaced device must be in it."""
    for name, (new_name, model, params, pins) in changes.items():
        old = netlist.devices.pop(name)
        netlist.devices[new_name] = edits.Device(new_name, [old.nodes[pin] for pin in pins], model, params)
    return netlist


def case(name):
    return read_netlist((CASES / f"{name}.spice").read_text())


def test_renamed_internal_nets_and_reordered_devices_match():
    assert compare(case("reference"), case("renamed_nets")) == []


def test_a_swapped_connection_is_caught():
    differences = compare(case("reference"), case("swapped_connection"))
    assert any("mirror_gate" in difference for difference in differences)
    assert any("tail" in difference for difference in differences)


def test_a_changed_size_is_caught():
    differences = compare(case("reference"), case("changed_size"))
    assert len(differences) == 1 and differences[0].startswith("XMtail: ")


def test_a_renamed_port_is_caught():
    differences = compare(case("reference"), case("renamed_port"))
    assert differences and differences[0].startswith("subcircuit ")


def test_a_renamed_device_matches_only_when_listed():
    differences = compare(case("reference"), case("renamed_device"))
    assert differences == ["XMmirror_b is missing", "XMmirror_right is not in the reference"]
    assert compare(case("reference"), case("renamed_device"), {"XMmirror_right": "XMmirror_b"}) == []


def test_an_unparsed_line_fails():
    with pytest.raises(NetlistError, match="unparsed"):
        case("unparsed_line")


def test_a_missing_end_fails():
    with pytest.raises(NetlistError):
        read_netlist(".subckt mirror vdd vss out\n")
