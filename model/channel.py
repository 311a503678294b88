import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

REFERENCE_IMPEDANCE = 50.0  # ohm
LOSS_FREQUENCY = 4e9  # Nyquist at 8 Gb/s
LINK_NETLIST = Path(__file__).resolve().parents[1] / "channel" / "link.sp"


# ELEMENTS

@dataclass(frozen=True)
class Section:
    """Series path between two taps: line L, dc R and parallel R-L skin pairs."""

    inductance: float
    resistance: float
    skin: tuple = ()  # (resistance, inductance) of each pair

    def impedance(self, s):
        z = self.resistance + s * self.inductance
        for resistance, inductance in self.skin:
            z = z + resistance * s * inductance / (resistance + s * inductance)
        return z

    def scaled(self, factor):
        return Section(self.inductance * factor, self.resistance * factor,
                       tuple((r * factor, l * factor) for r, l in self.skin))


@dataclass(frozen=True)
class Tap:
    """Shunt at one node: line C and series R-C dielectric branches."""

    capacitance: float
    dielectric: tuple = ()  # (resistance, capacitance) of each branch

    def admittance(self, s):
        y = s * self.capacitance
        for resistance, capacitance in self.dielectric:
            y = y + s * capacitance / (1 + s * resistance * capacitance)
        return y

    def scaled(self, factor):
        return Tap(self.capacitance * factor,
                   tuple((r / factor, c * factor) for r, c in self.dielectric))


# ABCD MATRICES

def series(z):
    z = np.asarray(z, dtype=complex)
    one, zero = np.ones_like(z), np.zeros_like(z)
    return np.stack([np.stack([one, z], -1), np.stack([zero, one], -1)], -2)


def shunt(y):
    y = np.asarray(y, dtype=complex)
    one, zero = np.ones_like(y), np.zeros_like(y)
    return np.stack([np.stack([one, zero], -1), np.stack([y, one], -1)], -2)


def laplace(frequency):
    return 2j * np.pi * np.asarray(frequency, dtype=float)


@dataclass(frozen=True)
class Ladder:
    """Pi ladder: taps[0], sections[0], taps[1], ..., sections[-1], taps[-1]."""

    taps: tuple
    sections: tuple

    def __post_init__(self):
        if len(self.taps) != len(self.sections) + 1 or not self.sections:
            raise ValueError("a ladder needs one tap more than it has sections")

    @classmethod
    def uniform(cls, line, shunt_total, count):
        """Split line totals into count pi sections, half a tap at each end."""
        inner = shunt_total.scaled(1 / count)
        end = shunt_total.scaled(0.5 / count)
        return cls((end,) + (inner,) * (count - 1) + (end,),
                   (line.scaled(1 / count),) * count)

    def abcd(self, frequency):
        s = laplace(frequency)
        matrix = shunt(self.taps[0].admittance(s))
        for section, tap in zip(self.sections, self.taps[1:]):
            matrix = matrix @ series(section.impedance(s)) @ shunt(tap.admittance(s))
        return matrix

    def s21(self, frequency):
        return s21(self.abcd(frequency))


@dataclass(frozen=True)
class Link:
    """Photodiode C and R, bump and trace ladder, pad and ESD C."""

    photodiode_capacitance: float
    photodiode_resistance: float
    ladder: Ladder
    pad_capacitance: float

    def abcd(self, frequency):
        s = laplace(frequency)
        return (shunt(s * self.photodiode_capacitance)
                @ series(np.full_like(s, self.photodiode_resistance))
                @ self.ladder.abcd(frequency)
                @ shunt(s * self.pad_capacitance))

    def transimpedance(self, frequency, load_impedance):
        """V(pad) / I(ipd) with load_impedance from pad to ground."""
        matrix = self.abcd(frequency)
        c, d = matrix[..., 1, 0], matrix[..., 1, 1]
        return 1 / (c + d / load_impedance)


# TWO-PORT FIGURES

def s21(abcd, reference=REFERENCE_IMPEDANCE):
    a, b = abcd[..., 0, 0], abcd[..., 0, 1]
    c, d = abcd[..., 1, 0], abcd[..., 1, 1]
    return 2 / (a + b / reference + c * reference + d)


def _finite(values, name):
    values = np.asarray(values)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"{name} is empty or not finite")
    return values


def loss_db(transmission):
    transmission = _finite(transmission, "S21")
    if np.any(transmission == 0):
        raise ValueError("S21 is zero")
    return -20 * np.log10(np.abs(transmission))


def group_delay(frequency, transmission):
    """-d(phase)/d(omega) by central differences, one value a frequency."""
    frequency = _finite(frequency, "frequency").astype(float)
    transmission = _finite(transmission, "S21")
    if frequency.shape != transmission.shape or frequency.size < 2:
        raise ValueError("group delay needs two or more frequencies, one S21 each")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise")
    phase = np.unwrap(np.angle(transmission))
    return -np.gradient(phase, 2 * np.pi * frequency)


# PULSE RESPONSE

def trapezoid(time, delay, rise, width, fall, amplitude=1.0):
    """The SPICE PULSE waveform for one period, width being the flat top."""
    return amplitude * np.interp(time, [delay, delay + rise, delay + rise + width,
                                        delay + rise + width + fall], [0, 1, 1, 0])


def pulse_response(transmission, incident, time_step):
    """Output wave for an incident wave sampled at time_step, by inverse FFT.

    transmission is S21 as a function of frequency. The record must be long
    enough for the response to die out, because the FFT wraps it around.
    """
    incident = _finite(incident, "incident wave").astype(float)
    frequency = np.fft.rfftfreq(incident.size, time_step)
    return np.fft.irfft(transmission(frequency) * np.fft.rfft(incident), incident.size)


def pulse_error(reference, candidate):
    """Worst sample difference as a fraction of the reference peak."""
    reference = _finite(reference, "reference pulse").astype(float)
    candidate = _finite(candidate, "candidate pulse").astype(float)
    if reference.shape != candidate.shape:
        raise ValueError(f"pulses differ in length: {reference.shape} and {candidate.shape}")
    peak = np.max(np.abs(reference))
    if peak == 0:
        raise ValueError("reference pulse is zero")
    return float(np.max(np.abs(candidate - reference)) / peak)


# SIMULATOR OUTPUT

def read_table(path, columns):
    """Numeric table as ngspice wrdata writes it. Anything else raises."""
    rows = []
    with open(path) as table:
        for number, line in enumerate(table, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {line.strip()}") from None
    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: value not finite")
    return data


# NETLIST

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$")


def spice_value(text):
    """A plain SPICE number with an optional scale suffix. Expressions raise."""
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"not a plain SPICE number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list  # element lines, comments and nested definitions removed

    def text(self):
        return "\n".join([f".subckt {self.name} {' '.join(self.ports)}", *self.lines,
                          f".ends {self.name}"]) + "\n"


def _logical_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = re.split(r"\s[$;]", " " + raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"{path}: continuation with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuits(path):
    found, stack = {}, []
    for line in _logical_lines(path):
        fields = line.lower().split()
        if fields[0] == ".subckt":
            if len(fields) < 3:
                raise ValueError(f"{path}: subcircuit without ports: {line}")
            stack.append(Subcircuit(fields[1], fields[2:], []))
        elif fields[0] == ".ends":
            if not stack or (len(fields) > 1 and fields[1] != stack[-1].name):
                raise ValueError(f"{path}: unmatched {line}")
            done = stack.pop()
            found[done.name] = done
        elif not stack:
            raise ValueError(f"{path}: line outside a subcircuit: {line}")
        else:
            stack[-1].lines.append(" ".join(fields))
    if stack:
        raise ValueError(f"{path}: subcircuit {stack[-1].name} has no .ends")
    return found


def _two_terminal(subcircuit):
    elements = {}
    for line in subcircuit.lines:
        fields = line.split()
        if fields[0][0] not in "rlc" or len(fields) != 4:
            raise ValueError(f"{subcircuit.name}: not an R, L or C with one value: {line}")
        if fields[0] in elements:
            raise ValueError(f"{subcircuit.name}: {fields[0]} twice")
        elements[fields[0]] = (fields[1], fields[2], spice_value(fields[3]))
    return elements


def _take(elements, name, first, second=None):
    if name not in elements:
        raise ValueError(f"missing element {name}")
    node_a, node_b, value = elements.pop(name)
    if node_a != first or (second is not None and node_b != second):
        raise ValueError(f"{name} connects {node_a} {node_b}, expected {first} {second or '*'}")
    if value <= 0:
        raise ValueError(f"{name} is not positive")
    return node_b, value


def _numbered(elements, prefix, section):
    pattern = re.compile(rf"^{prefix}{section}_(\d+)$")
    numbers = sorted(int(m.group(1)) for m in map(pattern.match, elements) if m)
    if numbers != list(range(1, len(numbers) + 1)):
        raise ValueError(f"{prefix}{section}_* are not numbered 1, 2, ...")
    return numbers


def parse_ladder(subcircuit):
    """Sections and taps from the element names and nodes that ladder.py writes."""
    elements = _two_terminal(subcircuit)
    count = sum(1 for name in elements if re.fullmatch(r"lline\d+", name))
    if count == 0 or subcircuit.ports != ["tap0", f"tap{count}"]:
        raise ValueError(f"{subcircuit.name}: ports must be tap0 and the last tap")
    taps, sections = [], []
    for index in range(count + 1):
        tap = f"tap{index}"
        if index:
            node, inductance = _take(elements, f"lline{index}", f"tap{index - 1}")
            node, resistance = _take(elements, f"rdc{index}", node)
            skin = []
            for pair in _numbered(elements, "rskin", index):
                end, pair_resistance = _take(elements, f"rskin{index}_{pair}", node)
                _, pair_inductance = _take(elements, f"lskin{index}_{pair}", node, end)
                skin.append((pair_resistance, pair_inductance))
                node = end
            if node != tap:
                raise ValueError(f"section {index} ends at {node}, not {tap}")
            sections.append(Section(inductance, resistance, tuple(skin)))
        _, capacitance = _take(elements, f"cline{index}", tap, "0")
        dielectric = []
        for branch in _numbered(elements, "rdiel", index):
            middle, branch_resistance = _take(elements, f"rdiel{index}_{branch}", tap)
            _, branch_capacitance = _take(elements, f"cdiel{index}_{branch}", middle, "0")
            dielectric.append((branch_resistance, branch_capacitance))
        taps.append(Tap(capacitance, tuple(dielectric)))
    if elements:
        raise ValueError(f"{subcircuit.name}: elements outside the ladder: {sorted(elements)}")
    return Ladder(tuple(taps), tuple(sections))


def read_link(path=LINK_NETLIST):
    circuits = read_subcircuits(path)
    if "link" not in circuits or "link_ladder" not in circuits:
        raise ValueError(f"{path}: needs subcircuits link and link_ladder")
    link = circuits["link"]
    if link.ports != ["ipd", "pad"]:
        raise ValueError(f"{path}: link ports must be ipd pad")
    instances = [line for line in link.lines if line.startswith("x")]
    if instances != ["xladder bump pad link_ladder"]:
        raise ValueError(f"{path}: link must hold exactly xladder bump pad link_ladder")
    elements = _two_terminal(Subcircuit("link", link.ports,
                                        [line for line in link.lines if not line.startswith("x")]))
    _, photodiode_capacitance = _take(elements, "cpd", "ipd", "0")
    _, photodiode_resistance = _take(elements, "rpd", "ipd", "bump")
    _, pad_capacitance = _take(elements, "cpad", "pad", "0")
    if elements:
        raise ValueError(f"{path}: unexpected elements in link: {sorted(elements)}")
    return Link(photodiode_capacitance, photodiode_resistance,
                parse_ladder(circuits["link_ladder"]), pad_capacitance)
