import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases")
TOP = os.path.join(CASES, "kembias_symbol_top.sch")
RCFILE = os.path.join(ROOT, "xschem", "xschemrc")
CIRCUIT = os.path.join(ROOT, "circuit", "kembias.spice")

# label wired to each pin in the case schematic
WIRING = {"vdd": "supply", "vss": "ground", "pd": "sleep", "vbias": "gate", "vcas": "cascode"}


class NetlistError(Exception):
    pass


def xschem():
    return shutil.which("xschem") or "/usr/local/bin/xschem"


def netlist(schematic, folder):
    home = os.path.join(folder, "home")
    output = os.path.join(folder, "netlist")
    os.makedirs(home)
    os.makedirs(output)
    command = [xschem(), "-n", "-s", "-q", "-x", "-r",
               "--rcfile", RCFILE, "-o", output, schematic]
    environment = {"PATH": "/usr/bin:/bin", "HOME": home}
    result = subprocess.run(command, cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    name = os.path.splitext(os.path.basename(schematic))[0]
    return os.path.join(output, name + ".spice")


def subcircuit_ports(path, name):
    with open(path, errors="replace") as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
                return words[2:]
    raise NetlistError(f"no .subckt {name} in {path}")


def instance_nets(path, instance, cell):
    with open(path, errors="replace") as handle:
        lines = [line.split() for line in handle]
    found = [words for words in lines if words and words[0] == instance]
    if len(found) != 1:
        raise NetlistError(f"{len(found)} lines for instance {instance} in {path}")
    words = found[0]
    if len(words) < 3 or words[-1] != cell:
        raise NetlistError(f"instance {instance} is not a {cell}: {' '.join(words)}")
    return words[1:-1]


def mismatches(nets, ports):
    if len(nets) != len(ports):
        return [("count", len(ports), len(nets))]
    return [(port, WIRING[port], net) for port, net in zip(ports, nets) if net != WIRING[port]]


@pytest.fixture(scope="module")
def top_netlist(tmp_path_factory):
    if not os.path.exists(xschem()):
        pytest.fail("xschem not found")
    return netlist(TOP, str(tmp_path_factory.mktemp("xschem")))


def test_ports_follow_subcircuit(top_netlist):
    ports = subcircuit_ports(CIRCUIT, "kembias")
    assert sorted(ports) == sorted(WIRING)
    nets = instance_nets(top_netlist, "x1", "kembias")
    assert mismatches(nets, ports) == []


def test_netlist_stays_out_of_source(top_netlist):
    assert os.path.isfile(top_netlist)
    assert not os.path.exists(os.path.join(CASES, "kembias_symbol_top.spice"))


# an empty definition here would clash with circuit/kembias.spice
def test_no_empty_subcircuit(top_netlist):
    with open(top_netlist) as handle:
        assert not re.search(r"^\.subckt\s+kembias\b", handle.read(), re.MULTILINE)


def test_swapped_nets_reported(tmp_path):
    path = tmp_path / "swapped.spice"
    path.write_text("x1 supply ground sleep cascode gate kembias\n.end\n")
    nets = instance_nets(str(path), "x1", "kembias")
    found = mismatches(nets, ["vdd", "vss", "pd", "vbias", "vcas"])
    assert found == [("vbias", "gate", "cascode"), ("vcas", "cascode", "gate")]
    assert mismatches(nets[:4], ["vdd", "vss", "pd", "vbias", "vcas"]) == [("count", 5, 4)]


@pytest.mark.parametrize("text", [
    b"",
    b"\x00\xff\xfegarbage\n",
    b"x1 supply ground sleep\n",
    b"x1 supply ground sleep gate cascode kembias_core\n",
    b"x1 supply ground sleep gate cascode kembias\nx1 a b c d e kembias\n",
    b"* x1 supply ground sleep gate cascode kembias\n",
])
def test_garbled_netlist_raises(tmp_path, text):
    path = tmp_path / "garbled.spice"
    path.write_bytes(text)
    with pytest.raises(NetlistError):
        instance_nets(str(path), "x1", "kembias")


def test_missing_files_raise(tmp_path):
    with pytest.raises(FileNotFoundError):
        instance_nets(str(tmp_path / "absent.spice"), "x1", "kembias")
    with pytest.raises(NetlistError):
        subcircuit_ports(os.path.join(ROOT, "circuit", "kembias_core.spice"), "kembias")
