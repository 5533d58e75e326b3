import math
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from kettlemixer import decks, records
from kettlemixer.post import BenchError, emit, gain_db

BOLTZMANN = 1.380649e-23          # J/K
SOURCE_RESISTANCE = 100.0         # ohm, differential RF source
SQUARE_WAVE_FOLDING = math.pi ** 2 / 8  # sum of 1/n^2 over odd LO harmonics

RF = 900e6
IF = 45e6
LO = 855e6
GAIN_SETTLE = 100e-9              # LO on before the gain record

KIT_PREFIX = "sky130_fd_pr__"
QUAD_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
BIAS_RESISTOR = "sky130_fd_pr__res_high_po"
IF_PINS = ("if_p", "if_n")
QUAD_WIDTH = 4 * 64.0             # um, four devices of 64 um
SOURCE_RESISTORS = ("rrfp", "rrfn")
CORE = "mixer_core"

INSTANTS = 32                     # held instants of the LO period in the cycle estimate
FEWEST_INSTANTS = 16
LO_SETTLE = 30e-9                 # LO on before the gate record
SUM_TOLERANCE = 1e-3              # device densities against the total


class NoiseError(ValueError):
    pass


# NOISE FACTOR

class NoiseEstimate(NamedTuple):
    source: float           # source noise, signal and image sidebands
    transconductor: float   # transconductor noise folded from odd LO harmonics
    load: float             # IF noise referred to the input
    factor: float           # SSB noise factor, sum of the three terms
    figure_db: float


def _positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, got {value}")


def input_noise_factor(input_density, temperature, resistance=SOURCE_RESISTANCE):
    """Noise factor from an input-referred noise density in V^2/Hz.

    The density is referred to the open-circuit source voltage and includes
    the source resistance, so the factor is density / (4 k T R).  Note that
    ngspice writes inoise_spectrum in V/sqrt(Hz) unless sqrnoise is set, so
    square it first.
    """
    _positive("temperature", temperature)
    _positive("resistance", resistance)
    density = np.asarray(input_density, dtype=float)
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("noise density must be finite and non-negative")
    return density / (4.0 * BOLTZMANN * temperature * resistance)


def noise_factor(transconductor_factor, load_density, sideband_density, folding=SQUARE_WAVE_FOLDING):
    """SSB noise factor 2 (1 + (F_tc - 1) k) + S_load / S_sideband.

    S_sideband is the IF density that the source makes through one sideband
    (CG^2 k T R for a matched port), in the unit of S_load.
    """
    _positive("source sideband density", sideband_density)
    if not math.isfinite(folding) or folding < 1 - 1e-9:
        raise ValueError(f"fold factor must be at least 1, got {folding}")
    if not math.isfinite(transconductor_factor) or transconductor_factor < 1 - 1e-9:
        raise ValueError(f"transconductor noise factor must be at least 1, got {transconductor_factor}")
    if not math.isfinite(load_density) or load_density < 0:
        raise ValueError(f"load noise density must be finite and non-negative, got {load_density}")

    source = 2.0
    transconductor = 2.0 * (transconductor_factor - 1.0) * folding
    load = load_density / sideband_density
    factor = source + transconductor + load
    return NoiseEstimate(source, transconductor, load, factor, 10.0 * math.log10(factor))


def ssb_noise_figure(transconductor_factor, load_density, conversion_gain, temperature, folding=SQUARE_WAVE_FOLDING):
    """Estimate of the mixer SSB noise figure with ideal commutation.

        F_ssb = 2 (1 + (F_tc - 1) k) + S_load / (CG^2 k T R),  R = 100 ohm

    F_tc is the DSB noise factor of the transconductor with its match and
    coils at the RF.  Its own white noise folds from every odd LO harmonic,
    weighted k per sideband against the signal gain at the fundamental
    (pi^2/8 for a square-wave LO).  The source noise passes the narrow-band
    match only near the signal and its image, which gives the factor 2.

    S_load is the differential IF density of the loads in V^2/Hz and CG the
    conversion voltage gain from the differential port terminals to the IF,
    so the load noise is referred to the port terminals, where a matched
    source delivers k T R per Hz (a quarter of its open-circuit 4 k T R).
    """
    _positive("conversion gain", conversion_gain)
    _positive("temperature", temperature)
    sideband = conversion_gain ** 2 * BOLTZMANN * temperature * SOURCE_RESISTANCE
    return noise_factor(transconductor_factor, load_density, sideband, folding)


# CYCLE AVERAGE

class CycleEstimate(NamedTuple):
    folding: float          # mean |H|^2 over twice the fundamental's power
    gain: float             # |H_1|, IF volts per drain ampere at the fundamental
    quad: float             # quad IF density averaged over the instants
    cycle: NoiseEstimate
    ceiling: NoiseEstimate  # quad at balance over the whole cycle


def fundamental(transfers):
    """Magnitude of the LO fundamental of a transfer sampled at equal instants of one period.

    Both sidebands are averaged, so a transfer with a common phase (the IF
    impedance) gives the magnitude of its real waveform's coefficient.
    """
    values = np.asarray(transfers, dtype=complex)
    phase = np.exp(-2j * np.pi * np.arange(values.size) / values.size)
    upper = np.mean(values * phase)
    lower = np.mean(values * np.conj(phase))
    return math.sqrt((abs(upper) ** 2 + abs(lower) ** 2) / 2)


def cycle_estimate(transfers, quad_densities, quad_balance, load_density, transconductor_factor, source_current):
    """Quasi-static SSB noise factor over one LO period.

    transfers: drain-to-IF transfer H_i (V/A, complex) at equal instants of one period.
    quad_densities: the quad's IF density at the same instants (V^2/Hz).
    quad_balance, load_density: the quad's and the other devices' IF density at balance.
    transconductor_factor: F_tc at the drains, the quad left out.
    source_current: the source's differential drain current density at the RF (A^2/Hz).

    The drain noise is white across the LO harmonics, so its folded density is
    mean |H_i|^2 times its own (Parseval), and the fold factor against one
    sideband of the fundamental is k = mean |H_i|^2 / (2 |H_1|^2).
    """
    transfers = np.asarray(transfers, dtype=complex)
    quad = np.asarray(quad_densities, dtype=float)
    if transfers.ndim != 1 or transfers.size < FEWEST_INSTANTS:
        raise NoiseError(f"the cycle needs at least {FEWEST_INSTANTS} instants, got {transfers.size}")
    if quad.shape != transfers.shape:
        raise NoiseError(f"{quad.size} quad densities for {transfers.size} instants")
    if not (np.all(np.isfinite(transfers)) and np.all(np.isfinite(quad))) or np.any(quad < 0):
        raise NoiseError("the cycle holds a non-finite transfer or a negative or non-finite density")
    _positive("source drain current density", source_current)
    if not math.isfinite(quad_balance) or quad_balance < 0:
        raise NoiseError(f"quad density at balance must be finite and non-negative, got {quad_balance}")

    gain = fundamental(transfers)
    power = float(np.mean(np.abs(transfers) ** 2))
    if not gain > 1e-6 * math.sqrt(power):
        raise NoiseError("the transfer has no LO fundamental")
    folding = power / (2 * gain ** 2)
    sideband = gain ** 2 * source_current
    average = float(np.mean(quad))
    cycle = noise_factor(transconductor_factor, load_density + average, sideband, folding)
    ceiling = noise_factor(transconductor_factor, load_density + quad_balance, sideband, folding)
    return CycleEstimate(folding, gain, average, cycle, ceiling)


def sample_period(time, values, start, count, period=1 / LO):
    """Values at count equal instants of one period from start, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time[0] > start or time[-1] < start + period * (count - 1) / count:
        raise NoiseError(f"the record does not cover one period from {start * 1e9:.3f} ns")
    if np.any(np.diff(time) <= 0):
        raise NoiseError("the record's time is not increasing")
    instants = start + period * np.arange(count) / count
    return instants, np.interp(instants, time, values)


# NETLIST

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$")


def spice_number(text):
    """A SPICE number with its scale suffix, or nan for an expression."""
    match = NUMBER.match(text.lower())
    if not match:
        return math.nan
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


class Subcircuit(NamedTuple):
    name: str
    ports: tuple
    lines: list             # statements, each a list of tokens
    source: str             # file that defines it


class Netlist(NamedTuple):
    top: list
    subcircuits: dict


class Device(NamedTuple):
    path: str               # instance path as ngspice names it (xdut.xcore.x34)
    model: str              # kit subcircuit, model or element letter
    nets: tuple             # terminal nets, resolved to the top level
    width: float            # w times m for a kit device, um
    cell: str               # subcircuit that holds the line, "" at the top
    local: tuple            # terminal nets as written in that subcircuit


def statements(text, source):
    """Logical lines of a SPICE file as tokens: comments dropped, continuations joined, lower case."""
    joined = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NoiseError(f"{source}:{number}: continuation with no line before it")
            joined[-1] += " " + line[1:]
            continue
        joined.append(line)
    tokens = []
    for line in joined:
        words = line.split()
        if words[0].lower() in (".include", ".inc", ".lib"):
            tokens.append([words[0].lower()] + words[1:])      # paths keep their case
            continue
        line = re.sub(r"\s*=\s*", "=", line.lower())
        tokens.append(re.findall(r"\{[^}]*\}|\S+", line))
    return tokens


def read_netlist(deck, skip=None, title=True):
    """Top-level statements and subcircuits of a deck and the files it includes.

    Files under skip (the kit's models and cells) are not read, so their
    subcircuits stay leaves of the hierarchy. Without title, the first line is a statement.
    """
    skip = str(skip or os.environ.get("PDK_ROOT") or "/nonexistent")
    top, subcircuits = [], {}

    def read(path, stack):
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise NoiseError(f"cannot read netlist {path} ({error.strerror})") from None
        if title and stack == ():
            text = text.partition("\n")[2]     # a deck's title line
        inside, control = None, False
        for tokens in statements(text, path):
            word = tokens[0]
            if control:
                control = word != ".endc"
            elif word == ".control":
                control = True
            elif word in (".include", ".inc"):
                target = Path(tokens[1].strip("\"'"))
                target = target if target.is_absolute() else path.parent / target
                if not str(target).startswith(skip):
                    if target in stack:
                        raise NoiseError(f"{path} includes itself through {target}")
                    read(target, stack + (path,))
            elif word == ".subckt":
                if inside is not None:
                    raise NoiseError(f"{path}: subcircuit {tokens[1]} opens inside {inside.name}")
                ports = tuple(token for token in _until_parameters(tokens[2:]))
                inside = Subcircuit(tokens[1], ports, [], str(path))
            elif word == ".ends":
                if inside is None:
                    raise NoiseError(f"{path}: .ends with no subcircuit open")
                subcircuits[inside.name] = inside
                inside = None
            elif word.startswith("."):
                continue
            elif inside is not None:
                inside.lines.append(tokens)
            else:
                top.append(tokens)
        if inside is not None:
            raise NoiseError(f"{path}: subcircuit {inside.name} is never closed")

    read(deck, ())
    return Netlist(top, subcircuits)


def _until_parameters(tokens):
    for token in tokens:
        if "=" in token or token == "params:":
            return
        yield token


def _parameters(tokens):
    found = {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            found[key] = value
    return found


def flatten(netlist):
    """Every leaf device under the top level, with its terminals resolved to top-level nets.

    Kit devices and subcircuits that the netlist does not define (standard
    cells) are leaves.
    """
    devices = []

    def expand(lines, prefix, mapping, cell, depth):
        if depth > 20:
            raise NoiseError(f"subcircuits nest deeper than 20 levels at {prefix}")

        def resolve(net):
            if net in ("0", "gnd"):
                return "0"
            if net in mapping:
                return mapping[net]
            return prefix + net

        for tokens in lines:
            name = tokens[0]
            path = prefix + name
            if name[0] == "x":
                nodes = list(_until_parameters(tokens[1:]))
                if len(nodes) < 2:
                    raise NoiseError(f"instance {path} names no subcircuit")
                target = nodes.pop()
                nets = tuple(resolve(net) for net in nodes)
                definition = netlist.subcircuits.get(target)
                if definition is not None and not target.startswith(KIT_PREFIX):
                    if len(definition.ports) != len(nets):
                        raise NoiseError(f"{path}: {len(nets)} nets for the {len(definition.ports)} ports of {target}")
                    expand(definition.lines, path + ".", dict(zip(definition.ports, nets)), target, depth + 1)
                    continue
                parameters = _parameters(tokens)
                width = spice_number(parameters.get("w", "nan")) * spice_number(parameters.get("m", "1"))
                devices.append(Device(path, target, nets, width, cell, tuple(nodes)))
            elif name[0] == "m":
                if len(tokens) < 6:
                    raise NoiseError(f"MOSFET {path} has fewer than four terminals and a model")
                parameters = _parameters(tokens)
                width = spice_number(parameters.get("w", "nan")) * spice_number(parameters.get("m", "1"))
                nodes = tuple(tokens[1:5])
                devices.append(Device(path, tokens[5], tuple(resolve(net) for net in nodes), width, cell, nodes))
            else:
                devices.append(Device(path, name[0], (), math.nan, cell, ()))

    expand(netlist.top, "", {}, "", 0)
    paths = [device.path for device in devices]
    if len(set(paths)) != len(paths):
        raise NoiseError("two devices share one instance path")
    return devices


# QUAD SORT

def is_quad(device):
    """A quad finger: a low-Vt NMOS with either diffusion on an IF pin (drain and source in either order)."""
    if device.model != QUAD_MODEL:
        return False
    if len(device.nets) != 4:
        raise NoiseError(f"{device.path}: {QUAD_MODEL} with {len(device.nets)} terminals")
    drain, _, source, _ = device.nets
    return drain in IF_PINS or source in IF_PINS


def quad_devices(devices, width=QUAD_WIDTH):
    quad = [device for device in devices if is_quad(device)]
    total = sum(device.width for device in quad)
    if not math.isfinite(total) or abs(total - width) > 1e-6 * width:
        raise NoiseError(f"the sorted quad holds {total:.6g} um in {len(quad)} devices, not {width:g} um")
    return quad


# NOISE RECORDS

def read_raw(path):
    """Real vectors of an ASCII ngspice raw file by name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise records.RecordError(f"{path}: cannot read raw file ({error.strerror})") from None
    except UnicodeDecodeError:
        raise records.RecordError(f"{path}: not a text file") from None

    header = {}
    index = 0
    while index < len(lines) and lines[index] not in ("Variables:", "Values:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise records.RecordError(f"{path}: no variable or point count in the header") from None
    if header.get("Flags") != "real":
        raise records.RecordError(f"{path}: flags {header.get('Flags')!r}, expected real (set filetype=ascii)")
    if index >= len(lines) or lines[index] != "Variables:":
        raise records.RecordError(f"{path}: no variable list")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise records.RecordError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])
    index += 1 + count
    if index >= len(lines) or lines[index] != "Values:":
        raise records.RecordError(f"{path}: {len(names)} of {count} variables, then no values")

    fields = " ".join(lines[index + 1:]).split()
    if len(fields) != points * (count + 1):
        raise records.RecordError(f"{path}: {len(fields)} value fields for {points} points of {count} variables")
    try:
        table = np.array(fields, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise records.RecordError(f"{path}: non-numeric value") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise records.RecordError(f"{path}: point numbers out of order")
    if not np.all(np.isfinite(table[:, 1:])):
        raise records.RecordError(f"{path}: non-finite value")
    if len(set(names)) != len(names):
        raise records.RecordError(f"{path}: a variable is named twice")
    return dict(zip(names, table[:, 1:].T))


def device_densities(vectors):
    """Output noise density (V^2/Hz) of each noise generator, keyed by its instance path.

    ngspice writes a total for each device and its parts under the total's name
    with a suffix (.id, .1overf, _thermal), so a name that extends another
    name is a part. BSIM4 totals are named onoise.m.<path>, others onoise_<letter>.<path>,
    and top-level elements onoise_<name>.
    """
    names = set(vectors)
    densities = {}
    for name in names:
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        parent = re.match(r"(.*)[._][a-z0-9]+$", name)
        if parent and parent.group(1) in names:
            continue
        path = name[len("onoise") + 1:]
        path = re.sub(r"^[a-z]\.", "", path)
        densities[path] = vectors[name] ** 2
    return densities


class Split(NamedTuple):
    total: float
    quad: float
    other: float
    source: float
    blocks: dict            # density of the other devices by block


def split(vectors, devices, frequency):
    """Densities at one frequency: total, the quad's, the rest, and the source resistors'."""
    scale = vectors.get("frequency")
    if scale is None or "onoise_spectrum" not in vectors:
        raise NoiseError("the noise record has no frequency or onoise_spectrum")
    points = np.nonzero(np.abs(scale - frequency) <= 1e-6 * frequency)[0]
    if points.size != 1:
        raise NoiseError(f"the noise record has {points.size} points at {frequency / 1e6:g} MHz")
    point = points[0]

    owners = {device.path: device for device in devices}
    quad_paths = {device.path for device in devices if is_quad(device)}
    total = float(vectors["onoise_spectrum"][point] ** 2)
    found = {path: 0.0 for path in quad_paths}
    blocks, summed, source = {}, 0.0, 0.0
    for path, density in device_densities(vectors).items():
        value = float(density[point])
        summed += value
        owner = path
        while owner and owner not in owners:
            owner = owner.rpartition(".")[0]
        if not owner:
            raise NoiseError(f"noise generator {path} belongs to no device of the netlist")
        if owner in quad_paths:
            found[owner] += value
            continue
        if owner in SOURCE_RESISTORS:
            source += value
        block = ".".join(owner.split(".")[:2])
        blocks[block] = blocks.get(block, 0.0) + value

    silent = sorted(path for path in quad_paths if found[path] == 0)
    if silent:
        raise NoiseError(f"no noise from quad device(s) {', '.join(silent[:4])}")
    if abs(summed - total) > SUM_TOLERANCE * total:
        raise NoiseError(f"device densities sum to {summed:.4g} V^2/Hz against a total of {total:.4g}")
    quad = sum(found.values())
    return Split(total, quad, total - quad, source, blocks)


# DECKS

BENCH = decks.ROOT / "benches"
MARKER = "* ANALYSES"


def temperature():
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None:
        raise BenchError("SIGNOFF_TEMP is not set, so the noise temperature is unknown")
    return float(value) + 273.15


def insert(deck, lines):
    """Put generated control lines in place of the deck's marker line."""
    text = Path(deck).read_text().splitlines()
    places = [index for index, line in enumerate(text) if line.strip() == MARKER]
    if len(places) != 1:
        raise BenchError(f"{deck}: expected one '{MARKER}' line, found {len(places)}")
    text[places[0]:places[0] + 1] = lines
    Path(deck).write_text("\n".join(text) + "\n")


def schematic_core(netlist_path, held=None):
    """The cells of the run with the core's schematic files in place of its extraction.

    With held ({"cell": quad subcircuit, "gates": its gate nets}), each gate's bias
    resistor is returned to a source of its own, vheld_<gate>, instead of vb_lo.
    """
    library = {}
    for path in sorted((decks.ROOT / "spice").glob("*.spice")):
        for name, definition in read_netlist(path, skip="/nonexistent", title=False).subcircuits.items():
            library.setdefault(name, definition)
    needed, chosen = [CORE], {}
    while needed:
        definition = library.get(needed.pop())
        if definition is None or definition.name in chosen:
            continue
        chosen[definition.name] = definition
        for tokens in definition.lines:
            if tokens[0][0] == "x":
                target = list(_until_parameters(tokens[1:]))[-1]
                if not target.startswith(KIT_PREFIX):
                    needed.append(target)

    # CONFIGURED CELLS LESS THE CORE
    if CORE not in decks.defined(netlist_path):
        raise BenchError(f"{netlist_path} defines no {CORE}")
    kept = decks.drop(Path(netlist_path).read_text().splitlines(), set(chosen))

    parts = ["\n".join(kept), f"* {CORE}, schematic"]
    files = sorted({definition.source for definition in chosen.values()})
    for source in files:
        if held is None or held["cell"] not in chosen or chosen[held["cell"]].source != source:
            parts.append(Path(source).read_text())
            continue
        for definition in read_netlist(source, skip="/nonexistent", title=False).subcircuits.values():
            lines = _held_lines(definition, held) if definition.name == held["cell"] else \
                [" ".join(tokens) for tokens in definition.lines]
            parts.append("\n".join([f".subckt {definition.name} {' '.join(definition.ports)}", *lines, ".ends"]))
    if held is not None and held["cell"] not in chosen:
        raise BenchError(f"the quad's subcircuit {held['cell']} is not part of the schematic core")
    return "\n".join(parts) + "\n"


def _held_lines(definition, held):
    """Lines of the quad's subcircuit with each gate's bias resistor moved to its own source."""
    lines, moved = [], []
    for tokens in definition.lines:
        nodes = list(_until_parameters(tokens[1:]))
        if tokens[0][0] == "x" and nodes[-1].startswith(BIAS_RESISTOR):
            ends = nodes[:2]
            gates = [net for net in ends if net in held["gates"]]
            if len(gates) == 1:
                gate = gates[0]
                tokens = list(tokens)
                tokens[2 - ends.index(gate)] = f"held_{gate}"   # the end away from the gate
                lines += [" ".join(tokens), f"vheld_{gate} held_{gate} 0 dc 0"]
                moved.append(gate)
                continue
        lines.append(" ".join(tokens))
    if sorted(moved) != sorted(held["gates"]):
        raise BenchError(f"quad gates {', '.join(held['gates'])} of {definition.name} have bias resistors "
                         f"on {', '.join(moved) or 'none'}, not one each")
    return lines


# ESTIMATE ON THE CONFIGURED CORE

def estimate(folder, includes, kelvin):
    deck = decks.compose(BENCH / "noise.sp", folder, includes)
    decks.run(deck)
    devices = flatten(read_netlist(deck))
    quad = quad_devices(devices)
    width = sum(device.width for device in quad)
    print(f"estimate: quad sorted by model and IF terminal, {len(quad)} devices, {width:g} um")

    drain = split(read_raw(folder / "noise_drain.raw"), devices, RF)
    if drain.source <= 0:
        raise BenchError("the source resistors make no noise at the drains")
    transconductor = drain.other / drain.source
    output = split(read_raw(folder / "noise_if.raw"), devices, IF)
    data = records.read_wrdata(folder / "noise_gain")
    gain = gain_db(*records.require(data, "time", "rf", "ifd"), GAIN_SETTLE)

    result = ssb_noise_figure(transconductor, output.other, 10 ** (gain / 20), kelvin)
    print(f"estimate: drains at 900 MHz, total {drain.total:.4g}, quad {drain.quad:.4g} "
          f"({drain.quad / drain.total:.1%}), source {drain.source:.4g} V^2/Hz")
    print(f"estimate: IF at 45 MHz, total {output.total:.4g}, quad {output.quad:.4g} "
          f"({output.quad / output.total:.1%}) V^2/Hz")
    for block, value in sorted(output.blocks.items(), key=lambda item: -item[1])[:5]:
        print(f"estimate: IF density of {block} {value:.4g} V^2/Hz")
    print(f"estimate: F_tc {transconductor:.3f} without the quad, conversion gain {gain:.2f} dB, k = pi^2/8")
    print(f"estimate: terms source {result.source:.3f}, transconductor {result.transconductor:.3f}, "
          f"load {result.load:.3f}")
    print(f"estimate: SSB noise figure {result.figure_db:.2f} dB (transconductor and loads, quad at balance "
          f"and ideal commutation), an estimate")
    return result, width, gain


# CYCLE CROSS-CHECK ON THE SCHEMATIC CORE

def cycle(folder, header, netlist, kelvin):
    plain = folder / "cells_schematic.spice"
    plain.write_text(schematic_core(netlist))

    # GATE WAVEFORMS
    deck = decks.compose(BENCH / "noise_lo.sp", folder, [header, plain])
    devices = flatten(read_netlist(deck))
    quad = quad_devices(devices)
    cells = {device.cell for device in quad}
    if len(cells) != 1:
        raise BenchError(f"the quad spans subcircuits {', '.join(sorted(cells))}")
    pairs = sorted({(device.local[1], device.nets[1]) for device in quad})
    local = [pair[0] for pair in pairs]
    gates = [pair[1] for pair in pairs]
    if len(pairs) != 2 or len(set(local)) != 2:
        raise BenchError(f"the quad has gate nets {', '.join(gates)}, not one for each LO phase")
    prefix = quad[0].path.rpartition(".")[0]
    insert(deck, [f"save {' '.join(gates)}", f"tran 5p {LO_SETTLE + 1.2 / LO:.6g} 0 5p",
                  *[f"let gate{index} = v({net})" for index, net in enumerate(gates)],
                  "wrdata noise_gates gate0 gate1"])
    decks.run(deck)
    data = records.read_wrdata(folder / "noise_gates")
    time, first, second = records.require(data, "time", "gate0", "gate1")
    _, held_first = sample_period(time, first, LO_SETTLE, INSTANTS)
    _, held_second = sample_period(time, second, LO_SETTLE, INSTANTS)
    window = (time >= LO_SETTLE) & (time <= LO_SETTLE + 1 / LO)
    balance = float(np.mean((first[window] + second[window]) / 2))
    swing = float(np.max(np.abs(held_first - held_second)))
    print(f"cycle: quad gates {', '.join(gates)}, balance {balance:.4f} V, "
          f"largest differential drive {swing:.3f} V over {INSTANTS} instants")

    # HELD INSTANTS
    held = folder / "cells_held.spice"
    held.write_text(schematic_core(netlist, {"cell": quad[0].cell, "gates": local}))
    sources = [f"v.{prefix}.vheld_{gate}" for gate in local]
    deck = decks.compose(BENCH / "noise_cycle.sp", folder, [header, held])
    lines = [f"alter {source} dc = {balance:.9g}" for source in sources]
    lines += ["alter iinj acmag = 0", "alter vrf acmag = 1",
              "noise v(xdut.xcore.drain_p, xdut.xcore.drain_n) vrf lin 1 900e6 900e6 1",
              "setplot noise1", "write cycle_drain.raw", "destroy all",
              "noise v(if_p, if_n) vrf lin 1 45e6 45e6 1",
              "setplot noise1", "write cycle_balance.raw", "destroy all",
              "alter iinj acmag = 1", "alter vrf acmag = 0",
              "ac lin 1 900e6 900e6",
              "let drain = v(xdut.xcore.drain_p) - v(xdut.xcore.drain_n)",
              "wrdata cycle_impedance drain", "destroy all"]
    for index in range(INSTANTS):
        lines += [f"alter {sources[0]} dc = {held_first[index]:.9g}",
                  f"alter {sources[1]} dc = {held_second[index]:.9g}",
                  "alter iinj acmag = 0", "alter vrf acmag = 1",
                  "noise v(if_p, if_n) vrf lin 1 45e6 45e6 1",
                  "setplot noise1", f"write cycle_if_{index:02d}.raw", "destroy all",
                  "alter iinj acmag = 1", "alter vrf acmag = 0",
                  "ac lin 1 45e6 45e6",
                  "let transfer = v(if_p) - v(if_n)",
                  f"wrdata cycle_transfer_{index:02d} transfer", "destroy all"]
    insert(deck, lines)
    decks.run(deck)
    devices = flatten(read_netlist(deck))
    quad_devices(devices)

    drain = split(read_raw(folder / "cycle_drain.raw"), devices, RF)
    if drain.source <= 0:
        raise BenchError("the source resistors make no noise at the drains")
    impedance = _single(folder / "cycle_impedance", "drain", RF)
    source_current = drain.source / abs(impedance) ** 2
    at_balance = split(read_raw(folder / "cycle_balance.raw"), devices, IF)
    transfers, quads, others = [], [], []
    for index in range(INSTANTS):
        transfers.append(_single(folder / f"cycle_transfer_{index:02d}", "transfer", IF))
        instant = split(read_raw(folder / f"cycle_if_{index:02d}.raw"), devices, IF)
        quads.append(instant.quad)
        others.append(instant.other)

    result = cycle_estimate(transfers, quads, at_balance.quad, at_balance.other, drain.other / drain.source,
                            source_current)
    equivalent = 10 * math.log10(result.gain ** 2 * source_current / (BOLTZMANN * kelvin * SOURCE_RESISTANCE))
    print(f"cycle: schematic core, not the extracted one: {INSTANTS} held instants of one LO period")
    print(f"cycle: F_tc {drain.other / drain.source:.3f} without the quad, drain impedance {abs(impedance):.1f} ohm, "
          f"fundamental {result.gain:.1f} V/A, k {result.folding:.3f}, equivalent conversion gain {equivalent:.2f} dB")
    print(f"cycle: quad IF density {result.quad:.4g} V^2/Hz over the cycle, {at_balance.quad:.4g} at balance; "
          f"other devices {at_balance.other:.4g} at balance, {np.mean(others):.4g} over the cycle (not used)")
    print(f"cycle: terms source {result.cycle.source:.3f}, transconductor {result.cycle.transconductor:.3f}, "
          f"load and quad {result.cycle.load:.3f} (ceiling {result.ceiling.load:.3f})")
    print("cycle: known errors: the finite LO slope and the switch pair's noise folding through the drain-node "
          "capacitance are left out, so the quad term is low")
    return result


def _single(path, name, frequency):
    data = records.read_wrdata(path)
    scale, values = records.require(data, "frequency", name)
    points = np.nonzero(np.abs(scale.real - frequency) <= 1e-6 * frequency)[0]
    if points.size != 1:
        raise BenchError(f"{path}: {points.size} points at {frequency / 1e6:g} MHz")
    value = complex(values[points[0]])
    if not (math.isfinite(value.real) and math.isfinite(value.imag)) or value == 0:
        raise BenchError(f"{path}: {name} is {value} at {frequency / 1e6:g} MHz")
    return value


def main():
    folder = Path(decks.environment("SIGNOFF_DIR"))
    header = decks.environment("SIGNOFF_HEADER")
    netlist = decks.environment("SIGNOFF_NETLIST")
    kelvin = temperature()

    result, width, gain = estimate(folder, [header, netlist], kelvin)
    emit("nf_ssb_db", result.figure_db)
    emit("quad_width_um", width)
    emit("cg_db", gain)

    crosscheck = cycle(folder, header, netlist, kelvin)
    emit("nf_cycle_db", crosscheck.cycle.figure_db)
    emit("nf_balance_ceiling_db", crosscheck.ceiling.figure_db)
    emit("fold_cycle", crosscheck.folding)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, NoiseError, decks.DeckError, records.RecordError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
