"""Model of kembias's gate noise and gm error, built at one corner from block runs.

Gate noise. Every noise source of the bias chain is a device (a MOS, a string of the
reference pair, a resistor) whose noise is a current i_k between its nodes a_k and b_k.
With G_k(f) = |Z_b_k(f) - Z_a_k(f)|^2, where Z_n is the voltage at the LNA gate for 1 A
injected into node n of the whole chain,

    S_gate(f) = sum_k S_k(f) G_k(f)

and the devices are summed in named sources: the reference, the mirror (Rf and the
output branches into ird, ifb, ifr and ivc), the replica loop, Rg, the output follower,
the level-shift sinks, the vcas diode, Riso and the power-down block's switches, which
are off. Cf, Cg, Cd, Cdec and the other MIM capacitors make no noise and act only
through Z_n. The power-down block's logic reaches the bias only through the switches'
gates and is left out.

G_k is read from a test resistor across a_k and b_k in the chain's .noise. Its noise at
the gate is S_t G_k, where S_t is the resistor's own density alone, so one noise
analysis gives every G_k at once, and 1e12 ohm loads no node.

At 2.4 GHz the chain reaches the gate only through the choke, so the cold end is a
Thevenin source e_L, Z_L. Taking Cdec off it gives the follower side alone,

    Z_b = 1 / (1/Z_L - j w Cdec),   e_b = e_L (Z_b + Z_c) / Z_c,   Z_c = 1 / (j w Cdec)

and with another Cdec' and choke Q' the chain's noise current into the gate is
e_L' / (Z_L' + Z_choke'), against the source's e_s / Z_s, which gives the added noise
factor dF. With F0, the LNA's own noise factor under a noiseless bias,
NF_added = 10 log10(1 + dF / F0).

gm error. gm at the corner is set against gm at the typical corner with one factor at a
time moved to the corner's value: resistors and capacitors, MOS models, temperature and
supply. Mismatch is a second-order expansion in each matched device's threshold (or
resistor body and head) offset,

    gm = gm0 + sum_k (s_k sigma_k z_k + c_k sigma_k^2 z_k^2),   z_k ~ N(0, 1)

with s_k and c_k from steps of +-1 mV (resistors +-1 %) and sigma_k the kit's Pelgrom
figure for the device's size, drawn POPULATION times from SEED.

Runs, all at the corner of $SIGNOFF_HEADER, in $SIGNOFF_DIR:
- chain_op.sp, the operating point of the whole chain with the LNA fixture on
  $SIGNOFF_NETLIST (the extracted core), which starts every later analysis of it.
- chain.sp, the same chain with a test resistor across every noise device: the compared
  .noise at the gate, which also gives G_k over the sweep, G_k at 2.4 GHz at the gate and
  the LNA output, and, by injection, the impedance of the cold end (vbias) at 2.4 GHz and
  the transfers of the vcas diode's paths at 100 kHz.
- devices.sp, each noise device and the test resistor alone with its terminals held at
  the chain's node voltages: S_k(f) is the noise of its terminal current, and xcdec's
  admittance gives Cdec.
- breakdown_*.sp, the chain's operating point on $SIGNOFF_NETLIST at the typical
  corner, and with the header's process, resistor and capacitor, temperature or supply
  moved to the corner's.
- schematic.sp and mismatch.sp, the chain on the schematic netlists, because the
  extraction renames every device: the operating point, which also starts the
  extraction's first one, each matched device's threshold (resistor value), and the
  LNA gm for a step up and down of each.
- fixture.sp, the LNA fixture alone under an ideal bias: the impedance seen into the
  choke from the cold end, the choke and source branch impedances with the gate held
  at ground, and F0 for each Cdec' and Q' of the budget.
Sigma of each matched device comes from the kit's model files named in the header.
"""

import argparse
import ast
import functools
import json
import math
import os
import re
import subprocess
import sys
import tomllib

import numpy as np
from scipy import integrate, stats

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import measure  # noqa: E402

LIMITS = os.path.join(ROOT, "signoff", "kembias.limits.toml")
CHAIN = os.path.join(ROOT, "bench", "chain.spice")
FIXTURE = os.path.join(ROOT, "bench", "lna.spice")
TOP = os.path.join(ROOT, "circuit", "kembias.spice")
SCHEMATICS = [os.path.join(ROOT, "circuit", name) for name in (
    "kembias.spice", "kembias_core.spice", "kembias_ref.spice", "kembias_buffer.spice",
    "kembias_mirror.spice", "kembias_pd.spice")]

DUT = "xdut"
CORE = "xdut.xcore."
GATE = "xlna.g1"
COLD_END = "vbias"
OUTPUT = "rfout"
GM = "@m.xlna.xm1.msky130_fd_pr__nfet_01v8[gm]"

COMPARED_HZ = 1e5
RF_HZ = 2.4e9
SWEEP = "dec 10 1e3 1e7"

# named sources, by instance path under the kembias instance
SOURCES = {
    "reference": [f"xcore.xref.xa{index}" for index in range(1, 5)]
                 + [f"xcore.xref.xb{index}" for index in range(1, 17)]
                 + ["xcore.xref.xrref", "xcore.xref.xpa", "xcore.xref.xca", "xcore.xref.xpb",
                    "xcore.xref.xcb", "xcore.xref.xpc", "xcore.xref.xnc", "xcore.xref.xsup",
                    "xcore.xref.xsense", "xcore.xref.xsinj", "xcore.xref.xrpc"],
    "mirror": ["xmirror.xrf", "xcore.xref.xprep", "xcore.xref.xcrep", "xcore.xref.xpfb",
               "xcore.xref.xcfb", "xcore.xref.xpfr", "xcore.xref.xcfr", "xcore.xref.xpvc"],
    "replica loop": ["xcore.xbuf.xrep", "xcore.xbuf.xrc", "xcore.xbuf.xfrt", "xcore.xbuf.xfrb",
                     "xcore.xbuf.xsr", "xcore.xbuf.xrgr", "xcore.xbuf.xdump"],
    "rg": ["xcore.xbuf.xrg"],
    "output follower": ["xcore.xbuf.xft", "xcore.xbuf.xfb", "xcore.xbuf.xs", "xcore.xbuf.xrgs"],
    "level-shift sinks": ["xcore.xbuf.xnls", "xcore.xbuf.xrls", "xcore.xbuf.xnlsr",
                          "xcore.xbuf.xrlsr"],
    "vcas diode": ["xcore.xbuf.xdvc", "xcore.xbuf.xrvc", "xcore.xbuf.xrvf"],
    "riso": ["xcore.xbuf.xriso"],
    "power-down switches": ["xpd.xbypassvpn", "xpd.xbypassvpp", "xpd.xbypassirdn",
                            "xpd.xbypassirdp", "xpd.xclampvp", "xpd.xclampvn", "xpd.xclampvsu",
                            "xpd.xclampird", "xpd.xclampifb", "xpd.xclampvbias",
                            "xpd.xclampvcas", "xpd.xbypassnvd"],
    "sinks' filter": ["xcore.xbuf.xrsf"],
}

# the vcas diode reaches the gate through the sinks that it biases, over their gate filter
DIODE = "xcore.xbuf.xdvc"
SINK_PATHS = {"output sink": "xcore.xbuf.xnls", "replica sink": "xcore.xbuf.xnlsr"}

DECOUPLING = "xcore.xbuf.xcdec"

# the source's resistor and the test resistor, noise devices outside the kembias instance
PORT = "rport"
TEST = "rtest"
TEST_OHM = 1e12

# outputs of the test resistors' noise analyses at 2.4 GHz, by gain key
RF_OUTPUTS = {"gate_rf": GATE, "output_rf": OUTPUT}

# matched devices of the population; each finger of the two pair strings draws apart,
# and strings of one side are alike, so one string of each side is stepped finger by finger
PAIR_STRINGS = {"xcore.xref.xa1": 4, "xcore.xref.xb1": 16}
MATCHED = ["xcore.xref.xpa", "xcore.xref.xca", "xcore.xref.xpb", "xcore.xref.xcb",
           "xcore.xref.xpc", "xcore.xref.xprep", "xcore.xref.xcrep", "xcore.xref.xpfb",
           "xcore.xref.xcfb", "xcore.xref.xpfr", "xcore.xref.xcfr", "xcore.xref.xpvc",
           "xcore.xbuf.xrep", "xcore.xbuf.xrc", "xcore.xbuf.xfrt", "xcore.xbuf.xfrb",
           "xcore.xbuf.xsr", "xcore.xbuf.xnlsr", "xcore.xbuf.xft", "xcore.xbuf.xfb",
           "xcore.xbuf.xnls", "xcore.xbuf.xs", "xcore.xbuf.xdvc"]
MATCHED_FIXTURE = ["xlna.xm1", "xlna.xm2"]
MATCHED_RESISTORS = ["xcore.xref.xrref", "xcore.xbuf.xrls", "xcore.xbuf.xrlsr",
                     "xcore.xbuf.xrvc", "xcore.xbuf.xrvf"]
THRESHOLD_STEP = 1e-3
RESISTOR_STEP = 0.01
# a curvature from steps of 1 mV is about 1e-8 of gm, so the operating points of the steps
# are converged far below the default tolerances, whatever point they start from
STEP_OPTIONS = ".option reltol=1e-7 vntol=1e-12 abstol=1e-16"

POPULATION = 120000
SAMPLES = 30
SEED = 1

# noise-figure budget
BUDGET_CDEC = [10e-12, 20e-12, 40e-12, 80e-12, 155e-12, 310e-12]
BUDGET_Q = [5.0, 10.0, 15.0, 20.0, 30.0]

FACTORS = ["resistors and capacitors", "MOS", "temperature", "supply"]


class ModelError(Exception):
    pass


# netlists

def read_subcircuits(paths):
    """Subcircuits of SPICE files: name -> (ports, [(instance, nets, model, parameters)])."""
    subcircuits = {}
    for path in paths:
        try:
            with open(path) as handle:
                text = handle.read().lower()
        except OSError as error:
            raise ModelError(f"cannot read {path}: {error}") from error
        lines = []
        for line in text.splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            if fields[0] == ".subckt":
                current = fields[1]
                ports = [field for field in fields[2:] if "=" not in field]
                subcircuits[current] = (ports, [])
            elif fields[0] == ".ends":
                current = None
            elif current and fields[0][0] == "x":
                nets = []
                parameters = {}
                for field in fields[1:]:
                    if "=" in field:
                        key, _, value = field.partition("=")
                        parameters[key] = value
                    else:
                        nets.append(field)
                if len(nets) < 2:
                    raise ModelError(f"{path}: garbled instance {fields[0]}")
                subcircuits[current][1].append((fields[0], nets[:-1], nets[-1], parameters))
    return subcircuits


STRINGS = ("kembias_string", "kembias_pair_string")


def flatten(subcircuits, name, connections, path, keep=STRINGS):
    """Devices under an instance: (path, model, absolute nets, parameters)."""
    if name not in subcircuits:
        raise ModelError(f"no subcircuit {name}")
    ports, instances = subcircuits[name]
    if len(ports) != len(connections):
        raise ModelError(f"{path}: {len(connections)} nets for {len(ports)} ports of {name}")
    local = dict(zip(ports, connections))

    def absolute(net):
        if net in local:
            return local[net]
        if net in ("0", "gnd"):
            return "0"
        return f"{path}.{net}"

    devices = []
    for instance, nets, model, parameters in instances:
        nets = [absolute(net) for net in nets]
        if model in subcircuits and model not in keep:
            devices += flatten(subcircuits, model, nets, f"{path}.{instance}", keep)
        else:
            devices.append((f"{path}.{instance}", model, nets, parameters))
    return devices


def chain_devices():
    """Every device of the kembias instance in the chain, keyed by path under it."""
    subcircuits = read_subcircuits(SCHEMATICS)
    devices = flatten(subcircuits, "kembias", ["vddbias", "0", "pd", "vbias", "vcas"], DUT)
    return {device[0][len(DUT) + 1:]: device for device in devices}


def extracted_net(net):
    """A schematic net of the chain as named in the core's flat extraction."""
    if net.startswith(CORE):
        return CORE + net[len(CORE):].replace(".", "_")
    return net


def noise_terminals(model, nets):
    """The two nets between which a device's noise current flows."""
    if model.startswith("sky130_fd_pr__cap"):
        return None
    if model.startswith("sky130_fd_pr__res"):
        return nets[0], nets[1]
    return nets[0], nets[2]


# runs

def chain_lines():
    """The chain testbench's own elements, without its includes."""
    try:
        with open(CHAIN) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {CHAIN}: {error}") from error
    return [line for line in lines if line.strip() and not line.lower().startswith(".include")
            and not line.startswith("*")]


def write_deck(folder, name, title, includes, body, control):
    path = os.path.join(folder, name)
    lines = [title, ""]
    lines += [f".include {include}" for include in includes]
    lines += [""] + body + ["", ".control", "set num_threads=1", "set filetype=ascii",
                            "set numdgt=12"]
    lines += control + [".endc", ".end", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return path


def ngspice(folder, deck):
    """Run a deck in batch mode; any error voids the run. Returns what it printed."""
    stem = os.path.join(folder, os.path.splitext(os.path.basename(deck))[0])
    # ngspice's notes go to stderr unbuffered and would land inside a printed line, so the
    # two streams are kept apart and only stdout is read for figures
    with open(stem + ".log", "w") as log, open(stem + ".err", "w") as err:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=err,
                                check=False)
    with open(stem + ".log") as handle:
        text = handle.read()
    with open(stem + ".err") as handle:
        messages = handle.read()
    problems = [line for line in (text + "\n" + messages).splitlines()
                if re.search(r"\berror\b|fatal|not found|no such|could not|singular|aborted",
                             line, re.IGNORECASE) and "gmin" not in line.lower()]
    if result.returncode != 0 or problems:
        raise ModelError(f"{deck} failed (exit {result.returncode}): "
                         + "; ".join(problems[:3]))
    return text


def read_prints(text, names):
    """Values that ngspice printed as 'name = value', for every name asked."""
    wanted = {name.lower() for name in names}
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$", line)
        if match and match.group(1).lower() in wanted:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError as error:
                raise ModelError(f"unparsed value in {line!r}") from error
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise ModelError(f"no printed value for {', '.join(missing[:5])}")
    chosen = {name: values[name.lower()] for name in names}
    for name, value in chosen.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
    return chosen


def node_voltages(data, nets):
    """Operating voltages of the named nets from an op raw file."""
    voltages = {}
    for net in nets:
        if net == "0":
            voltages[net] = 0.0
            continue
        if net not in data:
            raise ModelError(f"the operating point has no node {net}")
        voltages[net] = float(np.real(data[net][0]))
    return voltages


def op_voltages(data):
    """Node voltages of an operating-point raw file, without branch currents."""
    currents = {name[2:-1] for name in data if name.startswith("i(")}
    return {name: float(np.real(value[0])) for name, value in data.items()
            if not name.startswith(("v(", "i(")) and "#" not in name and name != "0"
            and name not in currents}


def nodeset_lines(voltages):
    if not voltages:
        raise ModelError("no node voltages for nodesets")
    return [f".nodeset v({net})={value:.9g}" for net, value in voltages.items()]


def port_resistor():
    """Terminals and value of the source's resistor in the chain testbench."""
    port = [line for line in chain_lines() if line.split()[0].lower() == PORT]
    if len(port) != 1:
        raise ModelError(f"the chain has no single {PORT}")
    _, high, low, value = port[0].split()[:4]
    return (high, low), value


# kit mismatch

def kit_constants(path):
    """The matching constants sw_mm_* that the kit's global model file sets."""
    try:
        with open(path) as handle:
            text = handle.read().lower()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    constants = {}
    for match in re.finditer(r"^\+\s*(sw_mm_\w+)\s*=\s*([-+0-9.e]+)", text, re.MULTILINE):
        constants[match.group(1)] = float(match.group(2))
    if not constants:
        raise ModelError(f"{path}: no matching constants")
    return constants


@functools.lru_cache(maxsize=None)
def kit_text(path):
    """A kit model file in lower case, read once a run."""
    try:
        with open(path) as handle:
            return handle.read().lower()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error


@functools.lru_cache(maxsize=None)
def subcircuit_text(path, name):
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends", kit_text(path),
                      re.MULTILINE | re.DOTALL)
    if not match:
        raise ModelError(f"{path}: no subcircuit {name}")
    return match.group(0)


@functools.lru_cache(maxsize=None)
def braced_parameters(subcircuit):
    """The parameters of a subcircuit that are set by an expression in braces; the last wins."""
    return {match.group(1): match.group(2)
            for match in re.finditer(r"(\w+)\s*=\s*\{([^}]*)\}", subcircuit)}


def evaluate(expression, names, default=0.0):
    """A kit parameter expression, with AGAUSS() taken as the name agauss.

    Names that are not given (the kit's corner terms) take the default.
    """
    expression = re.sub(r"agauss\([^)]*\)", "agauss", expression.lower())
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError as error:
        raise ModelError(f"cannot parse {expression[:60]}") from error
    functions = {"sqrt": math.sqrt, "max": max, "min": min, "abs": abs}

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return names.get(node.id, default)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = value(node.operand)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp):
            left, right = value(node.left), value(node.right)
            operations = {ast.Add: left + right, ast.Sub: left - right,
                          ast.Mult: left * right}
            if isinstance(node.op, ast.Div):
                return left / right
            if isinstance(node.op, ast.Pow):
                return left ** right
            if type(node.op) in operations:
                return operations[type(node.op)]
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) \
                and node.func.id in functions:
            return functions[node.func.id](*[value(argument) for argument in node.args])
        raise ModelError(f"cannot evaluate {ast.dump(node)[:60]}")

    try:
        return value(tree)
    except (ZeroDivisionError, OverflowError, TypeError) as error:
        raise ModelError(f"cannot evaluate {expression[:60]}") from error


def threshold_sigma(subcircuit, constants, width, length, mult):
    """Sigma of the threshold offset that the kit draws for one instance, in volts.

    The instance's delvto is linear in its AGAUSS draw, so sigma is its value for a draw
    of 1 less its value for 0, with every corner term at zero.
    """
    parameters = braced_parameters(subcircuit)
    if "delvto" not in parameters:
        raise ModelError("the subcircuit has no delvto")
    expression = parameters["delvto"]
    if "swx_vth" in expression and "swx_vth" in parameters:
        expression = expression.replace("swx_vth", f"({parameters['swx_vth']})")
    names = dict(constants)
    names.update({"w": width, "l": length, "mult": mult, "mismatch_factor": 1.0,
                  "mc_mm_switch": 1.0})
    drawn = evaluate(expression, {**names, "agauss": 1.0})
    nominal = evaluate(expression, {**names, "agauss": 0.0})
    sigma = abs(drawn - nominal)
    if not sigma > 0:
        raise ModelError("the kit draws no threshold offset for this device")
    return sigma


def resistor_sigmas(subcircuit, constants, width, length, mult):
    """Relative sigma of a poly resistor's body and of each head."""
    body = re.search(r"\.model\s+rbody_model.*?rsh\s*=\s*\{([^}]*)\}", subcircuit, re.DOTALL)
    head = re.search(r"\.model\s+rhead_model.*?rsh\s*=\s*\{([^}]*)\}", subcircuit, re.DOTALL)
    if not body or not head:
        raise ModelError("the resistor has no body or head model")
    names = dict(constants)
    names.update({"w": width, "l": length, "mult": mult, "mismatch_factor": 1.0,
                  "mc_mm_switch": 1.0})
    sigmas = []
    for match in (body, head):
        drawn = evaluate(match.group(1), {**names, "agauss": 1.0}, default=1.0)
        nominal = evaluate(match.group(1), {**names, "agauss": 0.0}, default=1.0)
        if not nominal:
            raise ModelError("a resistor's sheet resistance evaluates to zero")
        sigmas.append(abs(drawn / nominal - 1))
    return sigmas[0], sigmas[1]


# equations

def squared_transfer(noise_power, own_density):
    """G of a test resistor: its noise power at the output over its own density alone."""
    noise_power = np.asarray(noise_power, dtype=float)
    own_density = np.asarray(own_density, dtype=float)
    if np.any(own_density <= 0):
        raise ModelError("the test resistor makes no noise")
    if np.any(noise_power < 0):
        raise ModelError("negative noise power")
    return noise_power / own_density


def gate_density(densities, gains):
    """Gate noise density that each device gives, S_k G_k.

    densities: {device: S(f)}; gains: {device: G(f)}, the squared transfer of its current.
    """
    total = {}
    for device, density in densities.items():
        density = np.asarray(density, dtype=float)
        gain = np.asarray(gains[device], dtype=float)
        if np.any(density < 0):
            raise ModelError(f"{device}: negative noise density")
        if np.any(gain < 0):
            raise ModelError(f"{device}: negative gain")
        total[device] = density * gain
    return total


def at_frequency(frequency, values, target):
    """A value at target, interpolated on a log-frequency axis."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= target * (1 + 1e-9) or not target <= frequency[-1] * (1 + 1e-9):
        raise ModelError(f"{target:g} Hz is outside the sweep")
    return float(np.interp(math.log10(target), np.log10(frequency), np.asarray(values)))


def shares(contributions):
    """Each entry's part of the sum, largest first."""
    total = sum(contributions.values())
    if not total > 0:
        raise ModelError("nothing to share")
    return sorted(((name, value / total) for name, value in contributions.items()),
                  key=lambda item: item[1], reverse=True)


def without_decoupling(z_left, e_left, cdec, omega):
    """Follower side of the cold end with Cdec taken off: (Z_b, e_b)."""
    z_cdec = 1 / (1j * omega * cdec)
    z_follower = 1 / (1 / z_left - 1 / z_cdec)
    return z_follower, e_left * (z_follower + z_cdec) / z_cdec


def with_decoupling(z_follower, e_follower, cdec, omega):
    """Cold end with Cdec across the follower side: (Z_L, e_L)."""
    z_cdec = 1 / (1j * omega * cdec)
    return z_follower * z_cdec / (z_follower + z_cdec), e_follower * z_cdec / (z_follower + z_cdec)


def added_noise_figure_db(added_factor, own_factor):
    """10 log10(1 + dF/F0)."""
    if not own_factor >= 1:
        raise ModelError("the LNA's own noise factor is below 1")
    if added_factor < 0:
        raise ModelError("negative added noise factor")
    return 10 * math.log10(1 + added_factor / own_factor)


def population(nominal, slopes, curvatures, sigmas, draws, seed):
    """gm over draws of every matched offset, to second order."""
    slopes, curvatures, sigmas = (np.asarray(values, dtype=float)
                                  for values in (slopes, curvatures, sigmas))
    if not len(slopes) == len(curvatures) == len(sigmas):
        raise ModelError("slopes, curvatures and sigmas differ in length")
    generator = np.random.default_rng(seed)
    values = np.full(draws, float(nominal))
    for slope, curvature, sigma in zip(slopes, curvatures, sigmas):
        offsets = sigma * generator.standard_normal(draws)
        values += slope * offsets + curvature * offsets ** 2
    return values


def extremes_of(values, count):
    """Means and spreads of the largest and smallest of each set of count draws."""
    values = np.asarray(values, dtype=float)
    sets = len(values) // count
    if sets < 2:
        raise ModelError("fewer than two sets of draws")
    groups = values[:sets * count].reshape(sets, count)
    largest, smallest = groups.max(axis=1), groups.min(axis=1)
    return {"largest": float(largest.mean()), "largest_spread": float(largest.std(ddof=1)),
            "smallest": float(smallest.mean()), "smallest_spread": float(smallest.std(ddof=1))}


def expected_largest_normal(count):
    """Expected largest of count standard normal draws, from its order-statistic density."""
    def integrand(x):
        return x * count * stats.norm.pdf(x) * stats.norm.cdf(x) ** (count - 1)
    value, _ = integrate.quad(integrand, -12, 12)
    return value


def in_phase_shares(parts, total):
    """Each part's in-phase component as a share of a complex total; the shares add to 1."""
    if total == 0:
        raise ModelError("the total is zero")
    return {name: float((value * np.conj(total)).real / abs(total) ** 2)
            for name, value in parts.items()}


# header variants

def header_settings(text):
    """The process, passives, temperature and supply lines of a corner's header."""
    patterns = {"process": r"parameters_fet_(\w+)\.spice",
                "resistors": r"parameters_res_(\w+)\.spice",
                "capacitors": r"parameters_cap_(\w+)\.spice",
                "rescap": r"rescap/(res_\w+?__cap_\w+?)(?:__lin)?\.spice",
                "temperature": r"^\.temp\s+(\S+)",
                "supply": r"^\.param\s+vdd\s*=\s*(\S+)"}
    settings = {}
    for key, pattern in patterns.items():
        found = set(re.findall(pattern, text, re.MULTILINE | re.IGNORECASE))
        if len(found) != 1:
            raise ModelError(f"the header has {len(found)} settings of {key}")
        settings[key] = found.pop()
    return settings


def header_variant(text, settings):
    """The header with the given settings in place of its own."""
    own = header_settings(text)
    replacements = [
        (r"parameters_fet_\w+\.spice", f"parameters_fet_{settings['process']}.spice"),
        (r"corners/\w+\.spice", f"corners/{settings['process']}.spice"),
        (r"corners/\w+/specialized_cells", f"corners/{settings['process']}/specialized_cells"),
        (r"parameters_res_\w+\.spice", f"parameters_res_{settings['resistors']}.spice"),
        (r"parameters_cap_\w+\.spice", f"parameters_cap_{settings['capacitors']}.spice"),
        (r"rescap/res_\w+?__cap_\w+?(__lin)?\.spice",
         lambda match: f"rescap/{settings['rescap']}{match.group(1) or ''}.spice"),
        (r"^\.temp\s+\S+", f".temp {settings['temperature']}"),
        (r"^\.param\s+vdd\s*=\s*\S+", f".param vdd={settings['supply']}"),
    ]
    for pattern, replacement in replacements:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE | re.IGNORECASE)
        if count == 0:
            raise ModelError(f"the header has no {pattern}")
    if own["process"] not in ("tt", "ss", "ff", "sf", "fs"):
        raise ModelError(f"unknown process {own['process']}")
    return text


def typical_settings():
    """The typical corner of the locked limits, in the header's terms."""
    try:
        with open(LIMITS, "rb") as handle:
            corners = tomllib.load(handle)["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"cannot read the corners of {LIMITS}: {error}") from error
    typical = [corner for corner in corners if corner.get("name") == "tt"]
    if len(typical) != 1 or "res" in typical[0] or "cap" in typical[0]:
        raise ModelError("the limits have no typical corner with typical passives")
    corner = typical[0]
    return {"process": corner["process"], "resistors": "nom", "capacitors": "nom",
            "rescap": "res_typical__cap_typical", "temperature": f"{corner['temp']:g}",
            "supply": f"{corner['vdd']:g}"}


# the runs of one corner

class Corner:
    def __init__(self, folder, header, netlist):
        for path in (header, netlist):
            if not os.path.isfile(path):
                raise ModelError(f"missing {path}")
        self.folder = folder
        self.header = header
        self.netlist = netlist
        with open(header) as handle:
            self.header_text = handle.read()
        self.settings = header_settings(self.header_text)
        self.devices = chain_devices()
        self.sources = {}
        for source, paths in SOURCES.items():
            for path in paths:
                if path not in self.devices:
                    raise ModelError(f"no device {path} in the schematics")
                if noise_terminals(*self.devices[path][1:3]) is None:
                    raise ModelError(f"{path} makes no noise")
                self.sources[path] = source

    def kit_file(self, name):
        for line in self.header_text.splitlines():
            fields = line.split()
            if len(fields) == 2 and fields[0].lower() == ".include" \
                    and os.path.basename(fields[1]) == name:
                return fields[1]
        raise ModelError(f"the header includes no {name}")

    def terminals(self, path):
        return noise_terminals(*self.devices[path][1:3])

    def sink_gate(self, path):
        return self.devices[path][2][1]

    # operating point on the schematics

    def run_schematic(self):
        """Operating point of the chain on the schematics, with the matched devices' values."""
        self.parameters = self.matched()
        control = ["op", "write schematic_op.raw all", f"let gm0 = {GM}", "print gm0"]
        for index, (_, vector, _, _, _) in enumerate(self.parameters):
            control += [f"let base{index} = {vector}", f"print base{index}"]
        deck = write_deck(self.folder, "schematic.sp", "kembias model: the chain on schematics",
                          [self.header] + SCHEMATICS + [FIXTURE],
                          self.chain_body() + [STEP_OPTIONS], control)
        text = ngspice(self.folder, deck)
        self.base = read_prints(text, ["gm0"] + [f"base{index}"
                                                 for index in range(len(self.parameters))])
        self.schematic_op = measure.read_raw(os.path.join(self.folder, "schematic_op.raw"))
        voltages = op_voltages(self.schematic_op)
        # the nets inside the pair strings follow from vn, and each nodeset costs a pass over
        # every node in the first iterations of an operating point
        strings = tuple(f"{DUT}.{path}." for path, device in self.devices.items()
                        if device[1] in STRINGS)
        self.schematic_nodesets = nodeset_lines({net: value for net, value in voltages.items()
                                                 if not net.startswith(strings)})
        self.nodeset_lines = self.nodesets(voltages)

    def chain_body(self):
        return chain_lines() + ["vsupply supply 0 {vdd}", "vpower pdrive 0 0"]

    def nodesets(self, voltages):
        """Starting values for the extraction's named nets from the schematic's operating point."""
        with open(self.netlist) as handle:
            tokens = set(handle.read().lower().split())
        chosen = {}
        for name, value in voltages.items():
            net = extracted_net(name)
            if net.startswith(CORE) and net[len(CORE):] not in tokens:
                continue
            if "." in net and not net.startswith(("xdut.", "xlna.")):
                continue
            chosen[net] = value
        return nodeset_lines(chosen)

    # chain on the extraction

    def run_operating_point(self):
        """Operating point of the extracted chain, which then starts each of its analyses.

        The schematic's named nets alone leave the strings' inner nodes to Newton's
        iteration, which at the slow corner falls back to gmin stepping at about 20 s an
        analysis. With every node set it converges in a few iterations.
        """
        control = ["op", "write chain_op.raw all", f"let gm_corner = {GM} * 1e3", "print gm_corner"]
        deck = write_deck(self.folder, "chain_op.sp", "kembias model: operating point of the chain",
                          [self.header, self.netlist, TOP, FIXTURE],
                          self.chain_body() + self.nodeset_lines, control)
        self.corner_gm = read_prints(ngspice(self.folder, deck), ["gm_corner"])["gm_corner"]
        self.operating = measure.read_raw(os.path.join(self.folder, "chain_op.raw"))
        self.chain_nodesets = nodeset_lines(op_voltages(self.operating))

    def run_chain(self):
        self.port = port_resistor()[0]
        self.pairs = sorted({self.terminals(path) for path in self.sources} | {self.port})
        body = self.chain_body() + self.chain_nodesets
        body += [f"{TEST}{index} {extracted_net(a)} {extracted_net(b)} {TEST_OHM:g}"
                 for index, (a, b) in enumerate(self.pairs)]

        # injections for the complex transfers: the cold end's own impedance at 2.4 GHz, and
        # the vcas diode's node and the sinks' drains at 100 kHz
        injected = [(COLD_END, RF_HZ), (self.terminals(DIODE)[0], COMPARED_HZ)]
        injected += [(self.terminals(sink)[0], COMPARED_HZ) for sink in SINK_PATHS.values()]
        body += [f"iinject{index} 0 {extracted_net(node)} dc 0 ac 0"
                 for index, (node, _) in enumerate(injected)]

        tests = " ".join(f"onoise_{TEST}{index}" for index in range(len(self.pairs)))
        control = [f"noise v({GATE}) vport {SWEEP} 1", "setplot noise1",
                   "write chain_noise.raw", "destroy all"]
        for key, output in RF_OUTPUTS.items():
            control += [f"noise v({output}) vport lin 1 {RF_HZ:g} {RF_HZ:g} 1", "setplot noise1",
                        f"write {key}.raw {tests}", "destroy all"]
        control.append("alter vport ac = 0")
        gates = sorted({self.sink_gate(sink) for sink in SINK_PATHS.values()})
        sink_gates = " ".join(f"v({extracted_net(net)})" for net in gates)
        for index, (node, frequency) in enumerate(injected):
            control += [f"alter iinject{index} ac = 1", f"ac lin 1 {frequency:g} {frequency:g}",
                        f"write inject{index}.raw v({GATE}) v({extracted_net(node)}) {sink_gates}",
                        f"alter iinject{index} ac = 0", "destroy all"]
        deck = write_deck(self.folder, "chain.sp", "kembias model: the chain with its lna",
                          [self.header, self.netlist, TOP, FIXTURE], body, control)
        ngspice(self.folder, deck)

        noise = measure.read_raw(os.path.join(self.folder, "chain_noise.raw"))
        self.frequency = np.real(noise["frequency"])
        self.chain_density = np.sqrt(measure.noise_power(noise, DUT + "."))
        runs = {"gate": noise}
        for key in RF_OUTPUTS:
            runs[key] = measure.read_raw(os.path.join(self.folder, f"{key}.raw"))
        self.test_power = {key: [np.real(data[f"onoise_{TEST}{index}"]) ** 2
                                 for index in range(len(self.pairs))]
                           for key, data in runs.items()}
        self.injected = {}
        for index, (node, _) in enumerate(injected):
            data = measure.read_raw(os.path.join(self.folder, f"inject{index}.raw"))
            self.injected[node] = {"gate": complex(data[GATE][0]),
                                   "self": complex(data[extracted_net(node)][0])}
            self.injected[node].update({net: complex(data[extracted_net(net)][0]) for net in gates})

    def gain(self, pair, key):
        """G of a current between the pair's nets: at the gate over the sweep ("gate"), or at
        2.4 GHz at the gate ("gate_rf") or the LNA output ("output_rf")."""
        power = self.test_power[key][self.pairs.index(pair)]
        if key == "gate":
            return squared_transfer(power, self.density[TEST])
        return float(squared_transfer(power[0], self.density_rf[TEST]))

    # devices alone

    def run_devices(self):
        order = sorted(self.sources) + [PORT, TEST]
        nets = {net for path in self.sources for net in self.devices[path][2]}
        voltage = node_voltages(self.operating, sorted({extracted_net(net) for net in nets}))
        port, port_value = port_resistor()
        resistors = {PORT: (list(port), port_value),
                     TEST: ([f"{TEST}a", f"{TEST}b"], f"{TEST_OHM:g}")}
        for terminals, _ in resistors.values():
            voltage.update(dict.fromkeys(terminals, 0.0))

        body = ["vin in 0 dc 0 ac 1", "rin in 0 1k"]
        control = ["op"]
        for index, path in enumerate(order):
            if path in resistors:
                terminals, settings = resistors[path]
            else:
                _, model, terminals, parameters = self.devices[path]
                settings = model + " " + " ".join(f"{key}={value}"
                                                  for key, value in parameters.items())
            local = [f"d{index}t{number}" for number in range(len(terminals))]
            for net, node in zip(terminals, local):
                held = 0.0 if net == "0" else voltage[extracted_net(net)]
                body.append(f"vhold{index}t{local.index(node)} {node} 0 dc {held:.9g}")
            kind = "r" if path in resistors else "x"
            body.append(f"{kind}device{index} {' '.join(local)} {settings}")
            body.append(f"hsense{index} sense{index} 0 vhold{index}t0 1")
        for sink in SINK_PATHS.values():
            index = order.index(sink)
            control.append(f"let sink{index} = @m.xdevice{index}.m{self.devices[sink][1]}[gm]")
            control.append(f"print sink{index}")
        for index in range(len(order)):
            control += ["destroy all", f"noise v(sense{index}) vin {SWEEP}", "setplot noise1",
                        f"write device{index}_lf.raw onoise_spectrum", "destroy all",
                        f"noise v(sense{index}) vin lin 1 {RF_HZ:g} {RF_HZ:g}",
                        "setplot noise1", f"write device{index}_rf.raw onoise_spectrum"]

        _, model, _, parameters = self.devices[DECOUPLING]
        settings = " ".join(f"{key}={value}" for key, value in parameters.items())
        body += ["vcdec cdectop 0 dc 0 ac 1", f"xcdec cdectop 0 {model} {settings}"]
        control += ["destroy all", f"ac lin 1 {RF_HZ:g} {RF_HZ:g}",
                    f"let cdec = imag(-i(vcdec)) / (2 * pi * {RF_HZ:g})", "print cdec"]
        deck = write_deck(self.folder, "devices.sp", "kembias model: noise devices alone",
                          [self.header, os.path.join(ROOT, "circuit", "kembias_ref.spice")],
                          body, control)
        text = ngspice(self.folder, deck)
        names = ["cdec"] + [f"sink{order.index(sink)}" for sink in SINK_PATHS.values()]
        printed = read_prints(text, names)
        self.cdec = printed["cdec"]
        self.sink_transconductance = {sink: printed[f"sink{order.index(sink)}"]
                                      for sink in SINK_PATHS.values()}
        if not self.cdec > 0 or not all(value > 0 for value in self.sink_transconductance.values()):
            raise ModelError("cdec or a sink's gm is not positive")

        self.density = {}
        self.density_rf = {}
        for index, path in enumerate(order):
            low = measure.read_raw(os.path.join(self.folder, f"device{index}_lf.raw"))
            high = measure.read_raw(os.path.join(self.folder, f"device{index}_rf.raw"))
            if not np.allclose(np.real(low["frequency"]), self.frequency, rtol=1e-6):
                raise ModelError("the device and chain sweeps differ")
            self.density[path] = np.real(low["onoise_spectrum"]) ** 2
            self.density_rf[path] = float(np.real(high["onoise_spectrum"][0])) ** 2

    # noise model

    def noise(self):
        paths = sorted(self.sources)
        low = gate_density({path: self.density[path] for path in paths},
                           {path: self.gain(self.terminals(path), "gate") for path in paths})
        by_source = {}
        for path, power in low.items():
            by_source[self.sources[path]] = by_source.get(self.sources[path], 0) + power
        self.model_density = np.sqrt(sum(by_source.values()))

        at = {source: at_frequency(self.frequency, power, COMPARED_HZ)
              for source, power in by_source.items()}
        devices = {path: at_frequency(self.frequency, power, COMPARED_HZ)
                   for path, power in low.items()}
        model = at_frequency(self.frequency, self.model_density, COMPARED_HZ)
        chain = at_frequency(self.frequency, self.chain_density, COMPARED_HZ)
        return {"model": model, "chain": chain, "sources": at, "devices": devices,
                "diode_paths": self.diode_paths()}

    def diode_paths(self):
        """In-phase shares of the vcas diode's gate noise through each sink and the rest.

        The diode's noise current moves each sink's gate by the transfer from its node; each
        sink turns that into a current of gm times it drawn from its drain, which reaches the
        gate through Z_gate of the drain node.
        """
        node, ground = self.terminals(DIODE)
        if ground != "0":
            raise ModelError("the vcas diode does not return to vss")
        total = -self.injected[node]["gate"]
        parts = {}
        for label, sink in SINK_PATHS.items():
            drain = self.terminals(sink)[0]
            drawn = self.sink_transconductance[sink] * -self.injected[node][self.sink_gate(sink)]
            parts[label] = -drawn * self.injected[drain]["gate"]
        parts["vcas and the rest"] = total - sum(parts.values())
        return in_phase_shares(parts, total)

    # added noise figure

    def run_fixture(self):
        vbias = node_voltages(self.operating, [COLD_END])[COLD_END]
        vcas = node_voltages(self.operating, ["vcas"])["vcas"]
        port = [line for line in chain_lines()
                if line.split()[0].lower() in ("vport", "rport", "rload")]
        body = [f"vfeed feed 0 dc {vbias:.9g} ac 0", "lfeed feed vbias 1e-15",
                "ccold vbias 0 1e-18", f"vcasfeed vcas 0 dc {vcas:.9g}",
                "vsupply vdd 0 dc {vdd}", "xlna rfin rfout vbias vcas vdd 0 lna",
                f"cground {GATE} 0 1e-18"] + port
        control = ["op", "alter vport ac = 0", "alter vfeed ac = 1",
                   f"ac lin 1 {RF_HZ:g} {RF_HZ:g}",
                   "let into_choke = 1 / (-i(vfeed))", "let into_choke_re = real(into_choke)",
                   "let into_choke_im = imag(into_choke)", "print into_choke_re into_choke_im",
                   "alter cground = 1", f"ac lin 1 {RF_HZ:g} {RF_HZ:g}",
                   "let choke = 1 / i(l.xlna.lchoke)", "let choke_re = real(choke)",
                   "let choke_im = imag(choke)", "print choke_re choke_im",
                   "alter vfeed ac = 0", "alter cground = 1e-18"]
        self.budget_points = [(cdec, quality) for cdec in BUDGET_CDEC + [self.cdec]
                              for quality in BUDGET_Q]
        first = self.run_fixture_impedances(body, control)
        reactance = first["choke_im"]
        control = ["op", "alter lfeed = 1"]
        for index, (cdec, quality) in enumerate(self.budget_points):
            control += [f"alter ccold = {cdec:.6g}",
                        f"alter @r.xlna.rchoke[resistance] = {reactance / quality:.9g}",
                        "destroy all", f"noise v(rfout) vport lin 1 {RF_HZ:g} {RF_HZ:g} 1",
                        "setplot noise1", f"write own{index}.raw"]
        deck = write_deck(self.folder, "fixture.sp", "kembias model: the lna fixture alone",
                          [self.header, FIXTURE], body, control)
        ngspice(self.folder, deck)
        self.into_choke = complex(first["into_choke_re"], first["into_choke_im"])
        self.choke = complex(first["choke_re"], reactance)
        self.own_factor = {}
        for index, point in enumerate(self.budget_points):
            data = measure.read_raw(os.path.join(self.folder, f"own{index}.raw"))
            total = float(np.real(data["onoise_spectrum"][0])) ** 2
            source = float(measure.noise_power(data, "rport")[0])
            self.own_factor[point] = total / source

    def run_fixture_impedances(self, body, control):
        deck = write_deck(self.folder, "fixture_impedance.sp",
                          "kembias model: impedances of the lna fixture", [self.header, FIXTURE],
                          body, control)
        text = ngspice(self.folder, deck)
        return read_prints(text, ["into_choke_re", "into_choke_im", "choke_re", "choke_im"])

    def noise_figure(self):
        """Added noise figure at 2.4 GHz from the gate density, and its budget over Cdec and Q."""
        paths = sorted(self.sources)
        density = {path: self.density_rf[path] for path in paths}
        gate = gate_density(density, {path: self.gain(self.terminals(path), "gate_rf")
                                      for path in paths})
        gate_power = sum(float(value) for value in gate.values())
        source_power = self.density_rf[PORT] * self.gain(self.port, "gate_rf")
        added = gate_power / source_power

        # every path to the lna output, the cascode gate's among them
        output = gate_density(density, {path: self.gain(self.terminals(path), "output_rf")
                                        for path in paths})
        output_power = sum(float(value) for value in output.values())
        added_output = output_power / (self.density_rf[PORT] * self.gain(self.port, "output_rf"))
        design_quality = self.choke.imag / self.choke.real
        nearest = min(BUDGET_Q, key=lambda quality: abs(quality - design_quality))
        if abs(nearest / design_quality - 1) > 0.01:
            raise ModelError(f"the fixture's choke Q of {design_quality:.3g} is no budget point")
        own = self.own_factor[(self.cdec, nearest)]

        # every device reaches the gate from the cold end through the same network, so the
        # budget scales the gate noise by the current that 1 V of e_L drives into the gate
        omega = 2 * math.pi * RF_HZ
        z_cold = self.injected[COLD_END]["self"]
        z_left = 1 / (1 / z_cold - 1 / self.into_choke)
        z_follower, e_follower = without_decoupling(z_left, 1.0, self.cdec, omega)

        def current_power(cdec, quality):
            choke = complex(self.choke.imag / quality, self.choke.imag)
            z_end, e_end = with_decoupling(z_follower, e_follower, cdec, omega)
            return abs(e_end / (z_end + choke)) ** 2

        reference = current_power(self.cdec, design_quality)
        budget = []
        for cdec, quality in self.budget_points:
            factor = added * current_power(cdec, quality) / reference
            budget.append({"cdec_pf": cdec * 1e12, "q": quality,
                           "nf_added_db": added_noise_figure_db(factor, self.own_factor[(cdec, quality)]),
                           "nf_own_db": 10 * math.log10(self.own_factor[(cdec, quality)])})
        return {"nf_added_db": added_noise_figure_db(added, own),
                "nf_added_output_db": added_noise_figure_db(added_output, own),
                "nf_own_db": 10 * math.log10(own),
                "gate_density_nv": math.sqrt(gate_power) * 1e9, "budget": budget}

    # gm breakdown on the extraction

    def gm_at(self, name, settings, moves=()):
        """gm on the extraction under settings, then after each in-session move.

        moves: (label, temperature or None, supply or None), applied one at a time from
        the settings and undone after each.
        """
        header = os.path.join(self.folder, f"header_{name}.spice")
        with open(header, "w") as handle:
            handle.write(header_variant(self.header_text, settings))
        control = ["op", f"let gm_{name} = {GM} * 1e3", f"print gm_{name}"]
        labels = [f"gm_{name}"]
        for label, temperature, supply in moves:
            if temperature is not None:
                control.append(f"option temp={temperature}")
            if supply is not None:
                control.append(f"alter vsupply dc = {supply}")
            control += ["op", f"let gm_{label} = {GM} * 1e3", f"print gm_{label}"]
            control += [f"option temp={settings['temperature']}",
                        f"alter vsupply dc = {settings['supply']}"]
            labels.append(f"gm_{label}")
        deck = write_deck(self.folder, f"breakdown_{name}.sp",
                          f"kembias model: gm with {name} settings",
                          [header, self.netlist, TOP, FIXTURE],
                          self.chain_body() + self.nodeset_lines, control)
        printed = read_prints(ngspice(self.folder, deck), labels)
        return [printed[label] for label in labels]

    def breakdown(self):
        """gm at the corner and at the typical corner with one factor moved to the corner's."""
        typical = typical_settings()
        self.gm = self.gm_typical = self.corner_gm
        factors = dict.fromkeys(FACTORS, 0.0)
        together = None
        if self.settings != typical:
            moves = []
            if self.settings["temperature"] != typical["temperature"]:
                moves.append(("temperature", self.settings["temperature"], None))
            if self.settings["supply"] != typical["supply"]:
                moves.append(("supply", None, self.settings["supply"]))
            values = self.gm_at("typical", typical, moves)
            self.gm_typical = values[0]
            for (label, _, _), value in zip(moves, values[1:]):
                factors[label] = value / self.gm_typical - 1
            for factor, keys in (("resistors and capacitors", ["resistors", "capacitors", "rescap"]),
                                 ("MOS", ["process"])):
                if all(typical[key] == self.settings[key] for key in keys):
                    continue
                settings = dict(typical)
                settings.update({key: self.settings[key] for key in keys})
                name = "passives" if factor.startswith("resistors") else "process"
                moves = []
                if name == "process" and self.settings["temperature"] != typical["temperature"]:
                    moves.append(("process_temperature", self.settings["temperature"], None))
                values = self.gm_at(name, settings, moves)
                factors[factor] = values[0] / self.gm_typical - 1
                if moves:
                    together = values[1] / self.gm_typical - 1
        if together is None:
            together = (1 + factors["MOS"]) * (1 + factors["temperature"]) - 1
        product = math.prod(1 + value for value in factors.values())
        return {"gm": self.gm, "gm_typical": self.gm_typical, "factors": factors,
                "mos_temperature": together,
                "interaction": self.gm / self.gm_typical / product - 1}

    # mismatch on the schematic

    def matched(self):
        """Matched parameters: (name, instance path in the chain, kind, sigma)."""
        subcircuits = read_subcircuits(SCHEMATICS)
        fingers = flatten(subcircuits, "kembias", ["vddbias", "0", "pd", "vbias", "vcas"], DUT,
                          keep=())
        fingers = {device[0]: device for device in fingers}
        fixture = read_subcircuits([FIXTURE])
        fixture = {f"xlna.{instance}": (f"xlna.{instance}", model, nets, parameters)
                   for instance, nets, model, parameters in fixture["lna"][1]}
        models_fet = self.kit_file("models_fet.spice")
        constants = kit_constants(self.kit_file("models_global.spice"))
        resistors = self.kit_file("models_resistors.spice")

        devices = []
        for string, count in PAIR_STRINGS.items():
            prefix = f"{DUT}.{string}."
            members = sorted((path for path in fingers if path.startswith(prefix)),
                             key=lambda path: int(re.sub(r"\D", "", path[len(prefix):]) or 0))
            if not members:
                raise ModelError(f"no fingers in {string}")
            devices += [(fingers[path], count) for path in members]
        for path in MATCHED:
            devices.append((fingers[f"{DUT}.{path}"], 1))
        for path in MATCHED_FIXTURE:
            if path not in fixture:
                raise ModelError(f"no device {path} in the fixture")
            devices.append((fixture[path], 1))

        parameters = []
        for (path, model, _, settings), count in devices:
            sigma = threshold_sigma(subcircuit_text(models_fet, model), constants,
                                    float(settings["w"]), float(settings["l"]),
                                    float(settings.get("mult", 1)))
            parameters.append((path, f"@m.{path}.m{model}[delvto]", "threshold", sigma, count))
        for path in MATCHED_RESISTORS:
            _, model, _, settings = fingers[f"{DUT}.{path}"]
            body, head = resistor_sigmas(subcircuit_text(resistors, model), constants,
                                         float(settings["w"]), float(settings["l"]),
                                         float(settings.get("mult", 1)))
            parameters.append((f"{DUT}.{path} body", f"@r.{DUT}.{path}.rbody[resistance]",
                               "resistor", body, 1))
            parameters.append((f"{DUT}.{path} head", f"@r.{DUT}.{path}.rhead[resistance]",
                               "resistor", head, 1))
        return parameters

    def run_mismatch(self):
        parameters = self.parameters
        base = self.base
        includes = [self.header] + SCHEMATICS + [FIXTURE]

        control = []
        for index, (_, vector, kind, _, _) in enumerate(parameters):
            value = base[f"base{index}"]
            step = THRESHOLD_STEP if kind == "threshold" else RESISTOR_STEP * value
            for sign, label in ((1, "up"), (-1, "down")):
                control += [f"alter {vector} = {value + sign * step:.12g}", "op",
                            f"let {label}{index} = {GM}", f"print {label}{index}", "destroy all"]
            control.append(f"alter {vector} = {value:.12g}")
        deck = write_deck(self.folder, "mismatch.sp", "kembias model: steps of matched devices",
                          includes, self.chain_body() + [STEP_OPTIONS] + self.schematic_nodesets,
                          control)
        text = ngspice(self.folder, deck)
        steps = read_prints(text, [f"{label}{index}" for index in range(len(parameters))
                                   for label in ("up", "down")])

        slopes, curvatures, sigmas, names = [], [], [], []
        gm0 = base["gm0"]
        for index, (name, _, kind, sigma, count) in enumerate(parameters):
            value = base[f"base{index}"]
            step = THRESHOLD_STEP if kind == "threshold" else RESISTOR_STEP * value
            up, down = steps[f"up{index}"], steps[f"down{index}"]
            # sigma of a resistor is relative, so its offsets are in units of its value
            scale = 1.0 if kind == "threshold" else value
            slope = (up - down) / (2 * step) * scale / gm0
            curvature = (up + down - 2 * gm0) / (2 * step ** 2) * scale ** 2 / gm0
            for copy in range(count):
                slopes.append(slope)
                curvatures.append(curvature)
                sigmas.append(sigma)
                names.append(name if count == 1 else f"{name} of {count}")
        return {"gm0": gm0, "names": names, "slopes": np.array(slopes),
                "curvatures": np.array(curvatures), "sigmas": np.array(sigmas)}

    def mismatch(self, sensitivities):
        relative = population(0.0, sensitivities["slopes"], sensitivities["curvatures"],
                              sensitivities["sigmas"], POPULATION, SEED)
        values = self.gm * (1 + relative)
        variances = (sensitivities["slopes"] * sensitivities["sigmas"]) ** 2
        by_device = {}
        for name, variance in zip(sensitivities["names"], variances):
            device = name.split(" of ")[0]
            device = re.sub(r"\.xf\d+$", "", device)
            by_device[device] = by_device.get(device, 0.0) + variance
        extremes = extremes_of(values, SAMPLES)
        mean, sigma = float(values.mean()), float(values.std(ddof=1))
        return {"mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma,
                "linear_sigma": float(self.gm * math.sqrt(variances.sum())),
                "shares": shares(by_device), "extremes": extremes,
                "normal_largest": mean + expected_largest_normal(SAMPLES) * sigma,
                "values": values}


# mismatch groups that the bench prints
MISMATCH_GROUPS = {
    "replica": ["xcore.xbuf.xrep", "xcore.xbuf.xrc"],
    "lna": ["xlna.xm1", "xlna.xm2"],
    "pair": ["xcore.xref.xa1", "xcore.xref.xb1"],
    "reference_pmos": ["xcore.xref.xpa", "xcore.xref.xca", "xcore.xref.xpb", "xcore.xref.xcb",
                       "xcore.xref.xpc"],
    "output_mirror": ["xcore.xref.xprep", "xcore.xref.xcrep", "xcore.xref.xpfb",
                      "xcore.xref.xcfb", "xcore.xref.xpfr", "xcore.xref.xcfr", "xcore.xref.xpvc"],
    "followers": ["xcore.xbuf.xfrt", "xcore.xbuf.xfrb", "xcore.xbuf.xft", "xcore.xbuf.xfb",
                  "xcore.xbuf.xsr", "xcore.xbuf.xs"],
    "sinks": ["xcore.xbuf.xnlsr", "xcore.xbuf.xnls", "xcore.xbuf.xdvc"],
    "resistors": MATCHED_RESISTORS,
}


def group_of(device):
    path = device.split(" ")[0]
    path = path[len(DUT) + 1:] if path.startswith(DUT + ".") else path
    for group, members in MISMATCH_GROUPS.items():
        if path in members:
            return group
    raise ModelError(f"{device} is in no mismatch group")


def figure_name(text):
    return re.sub(r"\W+", "_", text.lower()).strip("_")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    arguments = parser.parse_args(argv)
    if not arguments.dir or not arguments.header or not arguments.netlist:
        print("model: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST are needed", file=sys.stderr)
        return 1

    try:
        corner = Corner(arguments.dir, arguments.header, arguments.netlist)
        corner.run_schematic()
        corner.run_operating_point()
        corner.run_chain()
        corner.run_devices()
        noise = corner.noise()
        corner.run_fixture()
        figure = corner.noise_figure()
        gm = corner.breakdown()
        spread = corner.mismatch(corner.run_mismatch())
    except (ModelError, measure.MeasureError, KeyError, IndexError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures = {
        "error_pct": abs(noise["model"] / noise["chain"] - 1) * 100,
        "vn100k_model_nv": noise["model"] * 1e9,
        "vn100k_chain_nv": noise["chain"] * 1e9,
    }
    total = sum(noise["sources"].values())
    for source, power in noise["sources"].items():
        figures[f"share_{figure_name(source)}_pct"] = 100 * power / total
    for path, share in noise["diode_paths"].items():
        figures[f"diode_{figure_name(path)}_pct"] = 100 * share
    figures.update({"nf_added_db": figure["nf_added_db"],
                    "nf_added_output_db": figure["nf_added_output_db"],
                    "nf_own_db": figure["nf_own_db"],
                    "vn2g4_model_nv": figure["gate_density_nv"],
                    "gm_ms": gm["gm"], "gm_typical_ms": gm["gm_typical"]})
    for factor, value in gm["factors"].items():
        figures[f"gm_{figure_name(factor)}_pct"] = 100 * value
    figures["gm_mos_with_temperature_pct"] = 100 * gm["mos_temperature"]
    figures["gm_interaction_pct"] = 100 * gm["interaction"]
    figures.update({
        "gm_sigma_pct": 100 * spread["sigma"] / spread["mean"],
        "gm_3sigma_low_ms": spread["low"], "gm_3sigma_high_ms": spread["high"],
        "gm_largest30_ms": spread["extremes"]["largest"],
        "gm_largest30_spread_ms": spread["extremes"]["largest_spread"],
        "gm_smallest30_ms": spread["extremes"]["smallest"],
        "gm_smallest30_spread_ms": spread["extremes"]["smallest_spread"]})
    groups = {}
    for device, share in spread["shares"]:
        groups[group_of(device)] = groups.get(group_of(device), 0.0) + share
    for group, share in groups.items():
        figures[f"mismatch_{group}_pct"] = 100 * share

    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model: {name} is not finite", file=sys.stderr)
            return 1

    record = {"figures": figures, "frequency_hz": corner.frequency.tolist(),
              "gate_model_v": corner.model_density.tolist(),
              "gate_chain_v": corner.chain_density.tolist(),
              "noise_sources": {name: value for name, value in noise["sources"].items()},
              "noise_devices": noise["devices"],
              "mismatch_shares": spread["shares"],
              "gm_histogram": np.histogram(spread["values"], bins=120)[0].tolist(),
              "gm_histogram_edges": np.histogram(spread["values"], bins=120)[1].tolist(),
              "gm_factors": gm["factors"], "budget": figure["budget"], "cdec_f": corner.cdec}
    with open(os.path.join(arguments.dir, "model.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
