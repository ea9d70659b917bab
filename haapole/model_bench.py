# ------------------------------------------------------------------------
# model_bench.py  block runs that feed the error model
# ------------------------------------------------------------------------
"""Decks of the filter's blocks, built from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST and run by ngspice in batch, and the readers of the files
that they write."""

import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass

import numpy as np

from haapole import measure, model, trim
from haapole.spice import SETUP, inline, subcircuits


class BlockRunError(RuntimeError):
    """A block run failed, or its data are missing or garbled."""


@dataclass(frozen=True)
class Condition:
    temp: float
    vdd: float

    @property
    def ptat(self):
        """The PTAT reference over its value at 27 C."""
        return (self.temp + 273.15) / 300.15

    @property
    def label(self):
        return f"{self.temp:g}C_{self.vdd:g}V".replace(".", "p").replace("-", "m")


# ------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------
ISET_NOMINAL  = 50e-9
ISET_SWEEP    = (35e-9, 42e-9, 50e-9, 60e-9, 70e-9, 82e-9)
DRIVE_MAX     = 0.06
DRIVE_STEP    = 0.004
DAC_CODE      = 0
JUNCTION_BIAS = 0.2
LOAD_OHMS     = 1e4
TA_POINTS_HZ  = (1.0, 500.0)
NOISE_POINTS  = 10
RELEASE       = 100e-6
WAKE_STOP     = 1.6e-3
WAKE_STEP     = 5e-6
TIMEOUT_S     = 1800


# ------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------

def logical_lines(lines):
    """Lines with continuations joined and comments and blanks dropped."""
    joined = []
    for line in lines:
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and joined:
            joined[-1] += " " + text[1:].strip()
        else:
            joined.append(text)
    return joined


def subckt(lines, name):
    """Ports, default parameters and body of one subcircuit."""
    body, inside, ports, params = [], False, None, []
    for line in logical_lines(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            inside = True
            rest = [word for word in words[2:] if word.lower() != "params:"]
            ports = [word for word in rest if "=" not in word]
            params = [word for word in rest if "=" in word]
        elif inside and words[0].lower() == ".ends":
            return ports, params, body
        elif inside:
            body.append(line)
    raise BlockRunError(f"no subcircuit {name}")


@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    params: list

    def line(self, name, nodes, cell=None):
        """The instance under another name and on other nodes, or its parameters on another cell."""
        if cell is None and len(nodes) != len(self.nodes):
            raise BlockRunError(f"{self.name}: {len(nodes)} nodes given for {len(self.nodes)}")
        return " ".join([name, *nodes, cell or self.cell, *self.params])


def split_instance(line):
    words = line.split()
    plain = [word for word in words[1:] if "=" not in word]
    return Instance(words[0], plain[:-1], plain[-1], [word for word in words[1:] if "=" in word])


def instance(body, name):
    """An instance of a subcircuit body, by name."""
    for line in body:
        if line.split()[0].lower() == name.lower():
            return split_instance(line)
    raise BlockRunError(f"no instance {name}")


def excerpt(lines, cell, name, element, ports):
    """A subcircuit holding one element of a cell, with the cell's own defaults."""
    _, params, body = subckt(lines, cell)
    chosen = [line for line in body if line.split()[0].lower() == element.lower()]
    if len(chosen) != 1:
        raise BlockRunError(f"no element {element} in {cell}")
    missing = [port for port in ports if port not in chosen[0].split()[1:]]
    if missing:
        raise BlockRunError(f"{element} in {cell} is not on {', '.join(missing)}")
    return [f".subckt {name} {' '.join(ports)} {' '.join(params)}".rstrip(), chosen[0], f".ends {name}"]


def cell_of(words):
    return [word for word in words[1:] if "=" not in word][-1].lower()


def is_c1(words):
    """C1 is every MIM capacitor of the top level between x and vcm."""
    return words[0][0].lower() == "x" and "cap_mim" in cell_of(words) and sorted(words[1:3]) == ["vcm", "x"]


class Project:
    """The signed-off cells and the project's own levels above them."""

    def __init__(self, header, netlist, root):
        self.header, self.netlist, self.root = header, netlist, root
        self.signed = subcircuits(netlist)
        with open(netlist) as handle:
            self.cells = handle.read().splitlines()
        self.upper = inline(os.path.join(root, "spice", "haapole.spice"), self.signed)
        if "haapole_core" in self.signed:
            nets = set(" ".join(self.cells).split())
            self.upper = [trim.to_extracted_core(line, nets) for line in self.upper]
        _, _, ddta1 = subckt(self.upper, "ddta1")
        _, _, ddta2 = subckt(self.upper, "ddta2")
        self.ddcc1, self.ta1, self.neg = (instance(ddta1, name) for name in ("xddcc", "xta", "xneg"))
        self.ddcc2, self.ta2 = (instance(ddta2, name) for name in ("xddcc", "xta"))
        _, _, self.top = subckt(self.upper, "haapole")
        with open(os.path.join(root, "benches", "fixture.spice")) as handle:
            self.fixture = logical_lines(handle)

    def start(self, title):
        return [title, f".include {self.header}", f".include {self.netlist}", *self.upper]

    def top_lines(self, leave_out=(), rename=None):
        """The macro's own elements with vss on ground, less C1 and the cells named.

        rename maps a cell to {port net: new net} for the instance of that cell."""
        rename = rename or {}
        lines = []
        for line in self.top:
            words = ["0" if word.lower() == "vss" else word for word in line.split()]
            cell = cell_of(words) if words[0][0].lower() == "x" else None
            if is_c1(words) or cell in leave_out:
                continue
            nets = rename.get(cell, {})
            lines.append(" ".join([words[0]] + [nets.get(word, word) for word in words[1:]]))
        return lines

    def top_instance(self, cell, rename=None):
        for line in self.top_lines(rename={cell: rename or {}}):
            words = line.split()
            if words[0][0].lower() == "x" and cell_of(words) == cell:
                return line
        raise BlockRunError(f"no {cell} in the macro")

    def c1_lines(self, node, reference):
        """C1 as the macro draws it, on other nodes."""
        lines = [" ".join([f"{words[0]}_copy", node, reference, *words[3:]]) for words in map(str.split, self.top) if is_c1(words)]
        if not lines:
            raise BlockRunError("no C1 in the macro (MIM capacitors from x to vcm)")
        return lines

    def fixture_lines(self, names):
        """Elements of the bench fixture, so that every bench has the same reference and loads."""
        chosen = [line for line in self.fixture if line.split()[0].lower() in names]
        if len(chosen) != len(names):
            raise BlockRunError(f"the fixture lacks one of {', '.join(names)}")
        return chosen


# ------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------

TRANSIENT_OP = re.compile(r"transient op", re.I)
ERROR = re.compile(r"^\s*(error|fatal)", re.I)
# Batch mode says this of every deck without .print lines, though the
# .control section runs.
BATCH_NOTE = re.compile(r"incomplete or empty netlist|no \.plot|no simulations run", re.I)


def run(lines, name, folder, expect):
    """Runs one deck in batch. An error line, a transient operating point or a missing file fails."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(SETUP) + "\n")
    for path in expect:
        if os.path.exists(os.path.join(folder, path)):
            os.remove(os.path.join(folder, path))
    with open(os.path.join(folder, f"{name}.spice"), "w") as handle:
        handle.write("\n".join(lines) + "\n.end\n")
    start = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BlockRunError(f"{name}: ngspice did not run: {error}") from error
    print(f"model: {name} ran in {time.monotonic() - start:.0f} s", file=sys.stderr, flush=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    problems = [line for line in log.splitlines() if ERROR.match(line) and not BATCH_NOTE.search(line)]
    problems += [line for line in log.splitlines() if TRANSIENT_OP.search(line)]
    if result.returncode != 0 or problems:
        raise BlockRunError(f"{name}: ngspice exit {result.returncode}: " + " | ".join(problems[:4]))
    missing = [path for path in expect if not os.path.exists(os.path.join(folder, path))]
    if missing:
        raise BlockRunError(f"{name}: wrote no {', '.join(missing)}")


def control(conditions, steps, rails=None, setup=()):
    """A .control section that sets each condition, and vcm where a source holds it, and runs its steps."""
    # Newton gets 1000 iterations before gmin stepping, not 100: at slow_cold
    # a macro whose Iset1 sat ten units low found its operating point only
    # so, and fell into a transient operating point otherwise.
    lines = [".control", "set num_threads=1", "option itl1=1000", *setup]
    for condition in conditions:
        lines += [
            f"option temp={condition.temp:g}",
            f"alter vsupply dc={condition.vdd:g}",
            f"alter vref_sup dc={condition.vdd:g}",
            *([f"alter vrail dc={rails[condition]:.6g}"] if rails else []),
            *steps(condition),
        ]
    return lines + [".endc"]


def supplies():
    """Supplies, enable, and vcm from a source at the level that vcm_gen gave in the DAC deck.

    A source holds vcm, because vcm_gen's regulator makes every point of a
    DC sweep fall back to gmin stepping, about 800 iterations a point."""
    return [
        "vsupply vdd 0 dc {vdd}",
        "vref_sup ref_sup 0 dc {vdd}",
        "ven en 0 dc {vdig}",
        "vrail vcm 0 dc {0.55*vdd}",
    ]


def code_sources(code, vdig):
    return [f"vcode{bit} code{bit} 0 dc {vdig * ((code >> bit) & 1):g}" for bit in range(5)]


def code_alters(code, vdig):
    return [f"alter vcode{bit} dc={vdig * ((code >> bit) & 1):g}" for bit in range(5)]


def ta_nodes(inp, out, iset):
    return [inp, "vcm", out, iset, "en", "vdd", "vcm", "0"]


def ddcc_nodes(yp1, w, bias):
    return [yp1, "vcm", "vcm", "vcm", w, bias, "en", "vdd", "vcm", "0"]


def read_rows(path, count):
    """Rows of numbers written by echo, exactly count to a row."""
    try:
        return measure.read_rows(path, count)
    except measure.MeasureError as error:
        raise BlockRunError(str(error)) from error


def echo(name, values, path):
    """Lines that append one row of values to a file."""
    lets = [f"let {name}_{index} = {value}" for index, value in enumerate(values)]
    row = " ".join(f"$&{name}_{index}" for index in range(len(values)))
    return lets + [f'echo "{row}" >> {path}']


# ------------------------------------------------------------------------
# Followers in place
# ------------------------------------------------------------------------

def followers_deck(project, conditions, vdig):
    """The macro less the selector, its inputs on vcm and a current into x.

    Each DDCC is read as the ratio of its output to its loop input, so its
    load is the real one. The loop stays closed at DC through C1, because
    with x held by a source the wells find no operating point at 0 C, and
    no filter input moves, because a small weight error between the y+ and
    y- inputs would then swamp the loop error below the pole."""
    lines = project.start("model_followers  DDCC followers in place")
    lines += [
        "vsupply vdd 0 dc {vdd}",
        "vref_sup ref_sup 0 dc {vdd}",
        "ven en 0 dc {vdig}",
        *project.fixture_lines(("bref", "rref", "cload1", "cload2")),
        *code_sources(model.RESET_CODE, vdig),
        *(f"vin{index} in{index} vcm dc 0" for index in range(1, 5)),
        "iinject 0 x dc 0 ac 1n",
        *project.c1_lines("x", "vcm"),
        *project.top_lines(leave_out=("insel",)),
    ]

    def steps(condition):
        return ["ac dec 20 10 100k", f"wrdata followers_{condition.label}.txt v(x)-v(vcm) v(vo1)-v(vcm) v(xcore.w1)-v(vcm)"]

    return lines + control(conditions, steps), [f"followers_{condition.label}.txt" for condition in conditions]


def read_followers(folder, condition):
    """Closed-loop responses of DDCC1 (w1 over -vo1) and DDCC2 (vo1 over x), each with its frequencies."""
    freq, (x, vo1, w1) = measure.read_complex(os.path.join(folder, f"followers_{condition.label}.txt"), 3)
    return (freq, -w1 / vo1), (freq, vo1 / x)


# ------------------------------------------------------------------------
# DAC, bias block and vcm
# ------------------------------------------------------------------------

# Each bias output of the macro is led through a 0 V source to its load.
BIAS_NETS = {"bias": {"ib1": "ib1_out", "ib2": "ib2_out", "iset2": "iset2_out"}, "idac5": {"iset1": "iset1_out"}}
BIAS_PROBES = ["vmeas_ib1 ib1_out ib1 dc 0", "vmeas_ib2 ib2_out ib2 dc 0", "vmeas_iset2 iset2_out iset2 dc 0", "vmeas_iset1 iset1_out iset1 dc 0"]
BIAS_CURRENTS = ("i(vmeas_ib1)", "i(vmeas_ib2)", "i(vmeas_iset2)", "i(vmeas_iset1)")


def bias_chain(project, code, vdig):
    """The bias block and the DAC at code, into the Iset and bias diodes of the core's blocks."""
    return [
        *project.fixture_lines(("bref", "rref")),
        *code_sources(code, vdig),
        project.top_instance("bias", BIAS_NETS["bias"]),
        project.top_instance("idac5", BIAS_NETS["idac5"]),
        *BIAS_PROBES,
        project.ta1.line("xta1", ta_nodes("vcm", "vcm", "iset1")),
        project.neg.line("xneg", ta_nodes("vcm", "vcm", "iset1")),
        project.ta2.line("xta2", ta_nodes("vcm", "vcm", "iset2")),
        project.ddcc1.line("xd1", ddcc_nodes("vcm", "w1", "ib1")),
        project.ddcc2.line("xd2", ddcc_nodes("vcm", "w2", "ib2")),
    ]


def dac_deck(project, conditions, vdig):
    """vcm_gen, the bias block and the DAC at code 0, each output into the diodes of its block.

    vcm here is vcm_gen's own level, which the other block decks hold with
    a source. It lies within 0.1 mV of its level in place at tt, where the
    core's input stages draw about 0.8 uA from it."""
    lines = project.start("model_dac  vcm_gen, bias block and trim DAC")
    lines += [
        "vsupply vdd 0 dc {vdd}",
        "vref_sup ref_sup 0 dc {vdd}",
        "ven en 0 dc {vdig}",
        project.top_instance("vcm_gen"),
        *bias_chain(project, DAC_CODE, vdig),
    ]

    def steps(condition):
        return ["op", *echo("dac", ["v(vcm)", *BIAS_CURRENTS], f"dac_{condition.label}.txt")]

    return lines + control(conditions, steps), [f"dac_{condition.label}.txt" for condition in conditions]


@dataclass
class Bias:
    vcm: float
    ib1: float
    ib2: float
    iset2: float
    iset1: float


def read_dac(folder, condition):
    """vcm, the bias currents and Iset1 at code 0."""
    rows = read_rows(os.path.join(folder, f"dac_{condition.label}.txt"), 1 + len(BIAS_CURRENTS))
    if len(rows) != 1:
        raise BlockRunError(f"dac_{condition.label}.txt: {len(rows)} rows, expected one")
    bias = Bias(*rows[0])
    if min(bias.ib1, bias.ib2, bias.iset2, bias.iset1) <= 0 or not 0 < bias.vcm < condition.vdd:
        raise BlockRunError(f"dac_{condition.label}.txt: a current that is not positive or vcm off the rails")
    return bias


# ------------------------------------------------------------------------
# Transconductors
# ------------------------------------------------------------------------

TA_DECKS = ("ta1", "tax", "ta2")


def ta_decks(project, conditions, rails):
    """TA1 with its copy on one Iset node as in DDTA1, and TA2, each alone.

    ta1 drives TA1 on its well (gm and phase lag) and holds C1 and the CB of
    each DDCC on nodes of their own; tax drives TA1's output with the
    negative copy beside it, as on x (net conductance); ta2 drives TA2's
    well. Each circuit has a deck of its own, so that one operating point
    never waits on another."""
    circuits = {
        "ta1": (["iset1"], "i(vout1) i(vc1) i(vcb1) i(vcb2)", [
            "iset1 0 iset1 dc 50n",
            "vdrive1 w1 vcm dc 0 ac 1",
            "vout1 out1 vcm dc 0",
            "vnega nega vcm dc 0",
            project.ta1.line("xta1", ta_nodes("w1", "out1", "iset1")),
            project.neg.line("xneg", ta_nodes("nega", "nega", "iset1")),
            "vc1 nc1 0 dc 0 ac 1",
            *project.c1_lines("nc1", "0"),
            *excerpt(project.cells, "ddcc", "model_cb", "xcp1", ["sump", "yp1"]),
            "vcb1 ncb1 0 dc 0 ac 1",
            project.ddcc1.line("xcb1", ["0", "ncb1"], "model_cb"),
            "vcb2 ncb2 0 dc 0 ac 1",
            project.ddcc2.line("xcb2", ["0", "ncb2"], "model_cb"),
        ]),
        "tax": (["iset1"], "i(vx)", [
            "iset1 0 iset1 dc 50n",
            "vx x vcm dc 0 ac 1",
            project.ta1.line("xta1", ta_nodes("vcm", "x", "iset1")),
            project.neg.line("xneg", ta_nodes("x", "x", "iset1")),
        ]),
        "ta2": (["iset2"], "i(vout2)", [
            "iset2 0 iset2 dc 50n",
            "vdrive2 w2 vcm dc 0 ac 1",
            "vout2 out2 vcm dc 0",
            project.ta2.line("xta2", ta_nodes("w2", "out2", "iset2")),
        ]),
    }
    low, high = TA_POINTS_HZ
    decks = []
    for name, (sources, vectors, elements) in circuits.items():
        def steps(condition, name=name, sources=sources, vectors=vectors):
            out = []
            for number, current in enumerate(ISET_SWEEP):
                out += [f"alter {source} dc={current * condition.ptat:.6g}" for source in sources]
                # three points, because ngspice's lin sweep of two writes only one
                out += [f"ac lin 3 {low:g} {high:g}", f"wrdata {name}_{condition.label}_{number}.txt {vectors}"]
            return out

        files = [f"{name}_{condition.label}_{number}.txt" for condition in conditions for number in range(len(ISET_SWEEP))]
        lines = project.start(f"model_{name}  transconductor alone") + supplies() + elements
        decks.append((f"model_{name}", lines + control(conditions, steps, rails), files))
    return decks


@dataclass
class Transconductors:
    currents: list
    gm1: list
    gm2: list
    conductance_x: float
    phase_ta1: float
    c1: float
    cb1: float
    cb2: float


def read_ta(folder, condition):
    """gm of TA1 and TA2 at each Iset; at the nominal Iset the net conductance on x, TA1's phase lag, C1, CB1 and CB2."""
    gm1, gm2, conductance, phase, capacitors = [], [], [], [], []
    low, high = TA_POINTS_HZ
    for number in range(len(ISET_SWEEP)):
        read = {}
        for name, count in zip(TA_DECKS, (4, 1, 1)):
            freq, read[name] = measure.read_complex(os.path.join(folder, f"{name}_{condition.label}_{number}.txt"), count)
            if len(freq) != 3 or not (math.isclose(freq[0], low) and math.isclose(freq[-1], high)):
                raise BlockRunError(f"{name}_{condition.label}_{number}.txt: frequencies {list(freq)}")
        out1, *caps = read["ta1"]
        gm1.append(out1[0].real)
        gm2.append(read["ta2"][0][0].real)
        # A source reads the current that leaves its + node into the circuit as negative.
        conductance.append(-read["tax"][0][0].real)
        phase.append(math.atan2(out1[-1].imag, out1[-1].real))
        capacitors.append([-cap[-1].imag / (2 * math.pi * high) for cap in caps])
    nominal = ISET_SWEEP.index(ISET_NOMINAL)
    return Transconductors([current * condition.ptat for current in ISET_SWEEP], gm1, gm2,
                           conductance[nominal], phase[nominal], *capacitors[nominal])


# ------------------------------------------------------------------------
# Noise, junctions, R1 and large-signal laws at the corner
# ------------------------------------------------------------------------

def corner_decks(project, condition, rail, currents):
    """Decks at the corner's own condition: noise, large-signal transfers and junctions.

    currents gives ib1, ib2, Iset1 and Iset2. Each DDCC is a follower with
    its TA on its output and each TA drives a noiseless load for .noise.
    TA1's DC transfer is swept into the noiseless load and TA2's into R1,
    so that it gives Vo2 against Vo1, and R1 is read from a DC run. The pair
    device of each DDCC is copied with its junctions reverse-biased to read
    their saturation current. Every circuit has a deck of its own, because
    at slow_cold the DDCCs and the TAs together find no operating point,
    though each does alone."""
    ib1, ib2, set1, set2 = currents
    label = condition.label
    load = f"{LOAD_OHMS:g} noisy=0"
    circuits = {
        "ddcc1": ("v(w1,vcm)", "vn1", [
            "vn1 n1 vcm dc 0 ac 1",
            f"ib1 0 nb1 dc {ib1:.6g}",
            project.ddcc1.line("xd1", ddcc_nodes("n1", "w1", "nb1")),
            f"il1 0 nl1 dc {set1:.6g}",
            project.ta1.line("xl1", ta_nodes("w1", "vcm", "nl1")),
        ]),
        "ddcc2": ("v(w2,vcm)", "vn2", [
            "vn2 n2 vcm dc 0 ac 1",
            f"ib2 0 nb2 dc {ib2:.6g}",
            project.ddcc2.line("xd2", ddcc_nodes("n2", "w2", "nb2")),
            f"il2 0 nl2 dc {set2:.6g}",
            project.ta2.line("xl2", ta_nodes("w2", "vcm", "nl2")),
            project.fixture_lines(("cload1",))[0].replace(" vo1 ", " w2 ", 1),
        ]),
        "ta1": ("v(o1,vcm)", "vt1", [
            "vt1 t1 vcm dc 0 ac 1",
            f"it1 0 s1 dc {set1:.6g}",
            project.ta1.line("xt1", ta_nodes("t1", "o1", "s1")),
            project.neg.line("xtn", ta_nodes("o1", "o1", "s1")),
            f"rt1 o1 vcm {load}",
        ]),
        "ta2": ("v(o2,vcm)", "vt2", [
            "vt2 t2 vcm dc 0 ac 1",
            f"it2 0 s2 dc {set2:.6g}",
            project.ta2.line("xt2", ta_nodes("t2", "o2", "s2")),
            f"rt2 o2 vcm {load}",
        ]),
    }
    decks = []
    for name, (output, source, elements) in circuits.items():
        steps = lambda _, output=output, source=source, name=name: [
            f"noise {output} {source} dec {NOISE_POINTS} {model.NOISE_BAND[0]:g} {model.NOISE_BAND[1]:g} 1",
            "setplot noise1", f"wrdata noise_{name}_{label}.txt inoise_spectrum"]
        decks.append((f"model_noise_{name}", f"noise of {name.upper()} alone", elements, steps, [f"noise_{name}_{label}.txt"]))

    decks.append(("model_law_ta1", "large-signal transfer of TA1", circuits["ta1"][2], lambda _: [
        f"dc vt1 {-DRIVE_MAX} {DRIVE_MAX} {DRIVE_STEP}", f"wrdata law_ta1_{label}.txt v(o1)-v(vcm)"], [f"law_ta1_{label}.txt"]))
    decks.append(("model_law_ta2", "TA2 into R1", [
        "vt2 t2 vcm dc 0",
        f"it2 0 s2 dc {set2:.6g}",
        project.ta2.line("xt2", ta_nodes("t2", "vo2", "s2")),
        "xr1 vo2 vcm 0 haapole_r1",
        "vr1 r1 0 dc 0.1",
        "xr1m r1 0 0 haapole_r1",
    ], lambda _: [
        "op", *echo("r1", ["i(vr1)"], f"r1_{label}.txt"),
        f"dc vt2 {-DRIVE_MAX} {DRIVE_MAX} {DRIVE_STEP}", f"wrdata law_ta2_{label}.txt v(vo2)-v(vcm)"],
        [f"r1_{label}.txt", f"law_ta2_{label}.txt"]))

    pair = excerpt(project.cells, "ddcc", "model_pair", "xm1", ["d1", "gate", "vcm", "wp"])
    device = split_instance(pair[1]).cell
    decks.append(("model_junction", "source junctions of the DDCC pairs", [
        *pair,
        project.ddcc1.line("xjunction1", ["nj", "nj", "nj", "nw"], "model_pair"),
        project.ddcc2.line("xjunction2", ["nj", "nj", "nj", "nw"], "model_pair"),
        "vjunction nj vcm dc 0",
        f"vwell nw vcm dc {JUNCTION_BIAS}",
    ], lambda _: ["op", *echo("junction", [f"@m.xjunction{index}.xm1.m{device}[ibs]" for index in (1, 2)], f"junction_{label}.txt")],
        [f"junction_{label}.txt"]))

    rails = {condition: rail}
    return [(name, project.start(f"{name}  {title}") + supplies() + elements + control([condition], steps, rails), files)
            for name, title, elements, steps, files in decks]


@dataclass
class Noise:
    freq: np.ndarray
    ddcc1: np.ndarray
    ddcc2: np.ndarray
    ta1: np.ndarray
    ta2: np.ndarray
    junction1: float
    junction2: float
    r1: float
    law1: tuple
    law2: tuple


def read_noise(folder, condition):
    """Input-referred densities (V2/Hz), junction saturation currents, R1, TA1's transfer (A against V) and Vo2 against Vo1."""
    spectra = {}
    for name in ("ddcc1", "ddcc2", "ta1", "ta2"):
        freq, density = measure.read_columns(os.path.join(folder, f"noise_{name}_{condition.label}.txt"), 2)
        spectra[name] = (freq, density ** 2)
    freq = spectra["ddcc1"][0]
    if any(len(value[0]) != len(freq) or not np.allclose(value[0], freq) for value in spectra.values()):
        raise BlockRunError("noise spectra on different frequencies")
    (saturation1, saturation2), = read_rows(os.path.join(folder, f"junction_{condition.label}.txt"), 2)
    (current,), = read_rows(os.path.join(folder, f"r1_{condition.label}.txt"), 1)
    if current >= 0 or saturation1 >= 0 or saturation2 >= 0:
        raise BlockRunError("junction or R1 current of the wrong sign")
    drive, voltage = measure.read_columns(os.path.join(folder, f"law_ta1_{condition.label}.txt"), 2)
    laws = [(drive, voltage / LOAD_OHMS), tuple(measure.read_columns(os.path.join(folder, f"law_ta2_{condition.label}.txt"), 2))]
    return Noise(freq, *(spectra[name][1] for name in ("ddcc1", "ddcc2", "ta1", "ta2")),
                 -saturation1, -saturation2, -0.1 / current, *laws)


# ------------------------------------------------------------------------
# Bias start-up
# ------------------------------------------------------------------------

def wake_deck(project, condition, rail, vdig, code):
    """The bias block and the DAC released from power-down into the Iset and bias diodes of the core.

    The active operating point comes first, with en forced high, as the
    level that settling is judged against."""
    lines = project.start("model_wake  bias start-up from power-down")
    lines += [
        "vsupply vdd 0 dc {vdd}",
        "vref_sup ref_sup 0 dc {vdd}",
        "vrail vcm 0 dc {0.55*vdd}",
        f"ven_step en_step 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + 1e-6:g} 1)",
        "ven_force en_force 0 dc 0",
        "ben en_drv 0 v = {vdig}*max(v(en_step), v(en_force))",
        "ren en_drv en 1k",
        *bias_chain(project, code, vdig),
    ]
    active, record = f"wake_active_{condition.label}.txt", f"wake_{condition.label}.txt"

    def steps(_):
        return [
            "alter ven_force dc=1",
            "op",
            *echo("active", list(BIAS_CURRENTS), active),
            "alter ven_force dc=0",
            f"tran {WAKE_STEP:g} {WAKE_STOP:g}",
            f"wrdata {record} {' '.join(BIAS_CURRENTS)}",
        ]

    # Gear integration: the trapezoidal rule rings on the gated bias mirrors
    return lines + control([condition], steps, {condition: rail}, setup=("option method=gear",)), [active, record]


def read_wake(folder, condition, share):
    """Time from release until every bias current stays within share of its active value."""
    (active,) = read_rows(os.path.join(folder, f"wake_active_{condition.label}.txt"), len(BIAS_CURRENTS))
    columns = measure.read_columns(os.path.join(folder, f"wake_{condition.label}.txt"), 2 * len(BIAS_CURRENTS))
    time = columns[0]
    settle = []
    for final, current in zip(active, columns[1::2]):
        if final == 0:
            raise BlockRunError("a bias current is zero at the active operating point")
        settle.append(measure.settle_time(time, current, RELEASE, final, share * abs(final)))
    return max(settle)


# ------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------

@dataclass
class Fitted:
    filter: model.Filter
    bias: Bias
    ta: Transconductors
    law2: model.GmLaw


def fit(folder, condition):
    """The filter's parameters at one condition from the followers, DAC and TA runs."""
    follower1, follower2 = read_followers(folder, condition)
    bias, ta = read_dac(folder, condition), read_ta(folder, condition)
    law1 = model.fit_gm_law(ta.currents, ta.gm1)
    filter_ = model.Filter(
        law=law1,
        unit=model.fit_unit([DAC_CODE], [bias.iset1]),
        c1=ta.c1,
        cb2=ta.cb2,
        follower1=model.fit_follower(*follower1),
        follower2=model.fit_follower(*follower2),
        gain_ta1=law1.gm(ISET_NOMINAL * condition.ptat) / ta.conductance_x,
        delay_ta1=-ta.phase_ta1 / (2 * math.pi * TA_POINTS_HZ[1]),
    )
    return Fitted(filter_, bias, ta, model.fit_gm_law(ta.currents, ta.gm2))


def block_runs(project, folder, conditions, vdig):
    """The DAC with vcm_gen first, then the TAs alone at its vcm, then the followers in place."""
    lines, files = dac_deck(project, conditions, vdig)
    run(lines, "model_dac", folder, files)
    rails = {condition: read_dac(folder, condition).vcm for condition in conditions}
    for name, lines, files in [*ta_decks(project, conditions, rails), ("model_followers", *followers_deck(project, conditions, vdig))]:
        run(lines, name, folder, files)
    return {condition: fit(folder, condition) for condition in conditions}
