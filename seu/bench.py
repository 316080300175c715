"""Strike benches on an extracted latch: one ngspice run, the strike current pulse of "Three
design improvements for CMOS latches hardened against SEU", Section 3, on one or more inner
nets, and whether the latch kept its value.

The latch is written with D = st while GATE is high, closes at 1 ns, and D moves to !st at
1.5 ns, so the latch holds against its input. The strikes fall at 2.5 ns; each pulls a storage
node away from the value it holds (out of a node at 1 into VSS, into a node at 0 from VDD), and
another net the way its diffusions can pull it (pulls_down), through a 0 V source whose current
ngspice integrates. Q is read at 6.9 ns, 4.4 ns after the strike,
(for a current of the charge-collection model, 0.1 ns before the run's end) and must still be
st within 10% of the supply, or the run counts as an upset.
"""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

# the pulse of strike.inc: rise constant, delay of the fall, fall constant (s)
STRIKE_RISE, STRIKE_DELAY, STRIKE_FALL = 10e-12, 30e-12, 200e-12
STRIKE_TIME = STRIKE_DELAY + STRIKE_FALL - STRIKE_RISE
STRIKE_AT = 2.5e-9
READ_AT = 6.9e-9
STOP = 7.0e-9
HELD_AT = 2.4e-9
LOAD_F = 9e-15
# the largest charge the study considers on one node, fC
LARGEST_FC = 1000.0
# the strike's integral must match its charge within this share
CHARGE_TOLERANCE = 0.01
ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                    r"Unable to open|unknown subckt|Undefined parameter|could not find a valid modelname", re.M)


class BenchError(Exception):
    """A bench that cannot run or whose run cannot be read: never an upset or a pass."""


# the level an inner net holds while the latch holds against its input, from the stored D
LEVELS = {"D": lambda st: st, "!D": lambda st: 1 - st, "0": lambda st: 0, "1": lambda st: 1}


@dataclass(frozen=True)
class Latch:
    """A latch cell: its storage nodes, and the value each holds for a stored D; and its other
    inner nets, each with the level (a key of LEVELS) that it holds in the bench."""

    name: str
    nodes: tuple
    # nodes that hold !D; the others hold D
    inverted: frozenset
    others: tuple = ()
    # those of the others that pair as storage nodes do: each inverted clock opens one written
    # node's write path
    paired: tuple = ()

    def holds(self, node, st):
        if node in self.nodes:
            return 1 - st if node in self.inverted else st
        levels = dict(self.others)
        if node not in levels:
            raise BenchError(f"{self.name} has no inner net {node}; its nets are {', '.join(self.struck)}")
        return LEVELS[levels[node]](st)

    @property
    def struck(self):
        """Every inner net a strike may take: the storage nodes, then the others."""
        return self.nodes + tuple(node for node, _ in self.others)

    def state(self, st):
        return "".join(str(self.holds(node, st)) for node in self.nodes)


# The DICE latch's nodes, with Q1 = Q3 = !D (its group file: 0101 holds D = 1). In the bench D
# has moved to !D when the strike falls, so DN holds the stored D. GN1 and GN3, the inverted
# clocks, are 1 while the latch holds. Each stack node is joined to its written node (Q1 or Q3)
# by the series device that is on in hold, and holds that node's value, weakly where the device
# passes it poorly. The kit latch's qint = D and qint_b = !D (Q is qint_b inverted), as its CDL
# names them.
LATCHES = {
    "ep_dice_lat_1": Latch("ep_dice_lat_1", ("q1", "q2", "q3", "q4"), frozenset({"q1", "q3"}),
                           (("gn1", "1"), ("gn3", "1"), ("dn", "D"), ("a1", "!D"), ("b1", "!D"), ("a3", "!D"),
                            ("b3", "!D")), ("gn1", "gn3")),
    "sg13g2_dlhq_1": Latch("sg13g2_dlhq_1", ("qint", "qint_b"), frozenset({"qint_b"})),
}


def corner_header(corner):
    """The model and temperature lines of a corner (characterize.corners.Corner)."""
    return [f".lib cornerMOSlv.lib {corner.models}", f".temp {corner.temp:g}"]


def ports(netlist, cell):
    """The .subckt line's port names of `cell` in the netlist file, in order."""
    path = Path(netlist)
    if not path.is_file():
        raise BenchError(f"netlist {path} does not exist")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"netlist {path} cannot be read: {error}") from None
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", text)
    if not found:
        raise BenchError(f"netlist {path} has no .subckt {cell}")
    names = found.group(1).split()
    if sorted(name.lower() for name in names) != sorted(["d", "gate", "q", "vdd", "vss"]):
        raise BenchError(f"netlist {path}: .subckt {cell} has ports {' '.join(names)}, not D GATE Q VDD VSS")
    body = text[found.end():]
    end = re.search(r"(?im)^\.ends\b", body)
    if not end:
        raise BenchError(f"netlist {path}: .subckt {cell} has no .ends")
    # the drain, gate, source and bulk of every MOS line, and which diffusions each net has
    nets, diffusions = set(), {}
    for line in body[:end.start()].splitlines():
        words = line.split()
        if line[:1] not in "XxMm" or len(words) < 6:
            continue
        nets.update(word.lower() for word in words[1:5])
        kind = "pmos" if "pmos" in words[5].lower() else "nmos"
        for word in (words[1], words[3]):
            diffusions.setdefault(word.lower(), set()).add(kind)
    return names, nets, diffusions


def other_nets(latch, netlist):
    """The inner nets of the latch in `netlist` that are neither ports nor storage nodes, in the
    order of `latch.others`. A net that the latch gives no level, or a level whose net the netlist
    lacks, is a BenchError, so that no net goes unstruck."""
    names, nets, _ = ports(netlist, latch.name)
    inner = nets - {name.lower() for name in names} - set(latch.nodes)
    known = [node for node, _ in latch.others]
    unknown = sorted(inner - set(known))
    if unknown:
        raise BenchError(f"netlist {netlist}: {latch.name} has inner nets {', '.join(unknown)} with no level in the bench")
    missing = [node for node in known if node not in inner]
    if missing:
        raise BenchError(f"netlist {netlist} has no net {', '.join(missing)} in {latch.name}")
    return known


def pulls_down(latch, node, st, diffusions):
    """Whether a strike on `node` pulls it down. A storage node is pulled away from the value it
    holds. Another net is pulled as its diffusions can pull it: an NMOS diffusion collects
    electrons and pulls its net down, a PMOS one holes and pulls it up, and a net with both is
    pulled away from the value it holds, through the junction that is reverse biased."""
    if node in latch.nodes or diffusions == {"nmos", "pmos"}:
        return bool(latch.holds(node, st))
    if diffusions == {"nmos"}:
        return True
    if diffusions == {"pmos"}:
        return False
    raise BenchError(f"{latch.name}: net {node} has no diffusion for a strike to reach")


def deck(latch, netlist, corner, st, strikes, step, header=None, stop=STOP):
    """The lines of one run: latch `latch` holding D = st, maximum step (s), and strikes
    {node: fC} (the paper's pulse at STRIKE_AT) or {node: (PWL text, fC)} (a current of the
    charge-collection model, seu.collection.pwl); Q is read 0.1 ns before `stop` (s).

    header replaces the corner's model and temperature lines (signoff's $SIGNOFF_HEADER)."""
    names, nets, diffusions = ports(netlist, latch.name)
    for node in strikes:
        if node not in latch.struck:
            raise BenchError(f"{latch.name} has no inner net {node} to strike; its nets are {', '.join(latch.struck)}")
        if node not in nets:
            raise BenchError(f"netlist {netlist} has no net {node} in {latch.name}")
    vdd = corner.vdd
    charges = {node: strike[1] if isinstance(strike, tuple) else strike for node, strike in strikes.items()}
    lines = [f"* strike bench: {latch.name} at {corner.name}, D = {st} stored, "
             + (", ".join(f"{node} {charge:g} fC" for node, charge in charges.items()) or "no strike")]
    lines += header if header is not None else corner_header(corner)
    lines += [f'.include "{Path(netlist).resolve()}"', ".option method=gear reltol=1e-4",
              f"vdd vdd 0 {vdd:g}", "vss vss 0 0",
              f"vd d 0 PWL(0 {st * vdd:g} 1.5n {st * vdd:g} 1.55n {(1 - st) * vdd:g})",
              f"vg gate 0 PWL(0 {vdd:g} 1n {vdd:g} 1.05n 0)",
              "xl " + " ".join(name.lower() for name in names) + f" {latch.name}",
              f"cq q 0 {LOAD_F:g}"]
    measures = [f".meas tran held find v(q) at={HELD_AT:g}", f".meas tran final find v(q) at={stop - 0.1e-9:g}"]
    for index, (node, strike) in enumerate(strikes.items()):
        if isinstance(strike, tuple):
            pulse = strike[0]
        else:
            amplitude = strike * 1e-15 / STRIKE_TIME
            pulse = (f"EXP(0 {amplitude:.6e} {STRIKE_AT:g} {STRIKE_RISE:g} {STRIKE_AT + STRIKE_DELAY:g} "
                     f"{STRIKE_FALL:g})")
        if pulls_down(latch, node, st, diffusions.get(node, set())):
            # out of the node into VSS, through the 0 V source
            lines += [f"vs{index} xl.{node} s{index} 0", f"is{index} s{index} 0 {pulse}"]
        else:
            lines += [f"vs{index} s{index} xl.{node} 0", f"is{index} vdd s{index} {pulse}"]
        measures.append(f".meas tran q{index} integ i(vs{index}) from={STRIKE_AT - 0.1e-9:g} to={stop:g}")
    lines += [f".tran 1p {stop:g} 0 {step:g}"] + measures
    lines += [".control", "set num_threads=1", "run", "quit", ".endc", ".end"]
    return lines


@dataclass
class Result:
    upset: bool
    final: float
    charges: dict  # {node: fC the source delivered}


def ngspice_setup():
    """(the kit's .spiceinit, the environment of an ngspice run) that every strike bench uses."""
    from characterize import corners, spice
    return corners.kit_root() / "libs.tech/ngspice/.spiceinit", spice.environment()


def workers():
    """As many workers as the cores this process may use (what `nproc` gives)."""
    return len(os.sched_getaffinity(0)) or 1


def prepare(folder, spiceinit):
    """A run folder holding the kit's .spiceinit with one thread a run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / ".spiceinit"
    if not target.is_file():
        target.write_text(Path(spiceinit).read_text() + "\nset num_threads=1\n")
    return folder


def run(latch, netlist, corner, st, strikes, step, folder, spiceinit, environment, header=None, stop=STOP):
    """One run in `folder`; the Result, or BenchError when ngspice fails or a measure is missing.

    The integral of each strike source must match its charge within CHARGE_TOLERANCE."""
    folder = prepare(folder, spiceinit)
    lines = deck(latch, netlist, corner, st, strikes, step, header, stop)
    path = folder / "strike.sp"
    path.write_text("\n".join(lines) + "\n")
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "strike.log").write_text(text)
    errors = [line.strip() for line in text.splitlines() if ERRORS.search(line)]
    if errors or done.returncode != 0:
        raise BenchError(f"ngspice failed on {path}: {'; '.join(errors[:2]) or f'exit code {done.returncode}'}")
    values = {match[1].lower(): float(match[2]) for match in
              re.finditer(r"(?m)^(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)", text)}
    wanted = ["held", "final"] + [f"q{index}" for index in range(len(strikes))]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise BenchError(f"{path}: ngspice printed no {', '.join(missing)}")
    vdd = corner.vdd
    if abs(values["held"] - st * vdd) > 0.1 * vdd:
        raise BenchError(f"{path}: Q reads {values['held']:.3f} V before the strike, not the stored {st}")
    charges = {}
    for index, (node, strike) in enumerate(strikes.items()):
        charge = strike[1] if isinstance(strike, tuple) else strike
        delivered = abs(values[f"q{index}"]) * 1e15
        if abs(delivered - charge) > max(CHARGE_TOLERANCE * charge, 1e-3):
            raise BenchError(f"{path}: the strike on {node} delivered {delivered:.4g} fC, not its {charge:g} fC "
                             f"within {CHARGE_TOLERANCE:.0%}; the time step is too coarse")
        charges[node] = delivered
    upset = abs(values["final"] - st * vdd) > 0.1 * vdd
    return Result(upset, values["final"], charges)


def strike_charge(amplitude_a):
    """fC of a strike pulse of peak amplitude_a: I0 x (delay + fall - rise)."""
    return amplitude_a * STRIKE_TIME * 1e15


def exp_integral(amplitude_a, stop=10e-9):
    """The pulse's integral, by its closed form: the EXP source rises as I0 (1 - e^(-t/rise)) and
    from the delay on falls back by its own constant."""
    rise = STRIKE_RISE * (1 - math.exp(-stop / STRIKE_RISE)) - stop
    fall = STRIKE_FALL * (1 - math.exp(-(stop - STRIKE_DELAY) / STRIKE_FALL)) - (stop - STRIKE_DELAY)
    return amplitude_a * (-rise + fall) * 1e15
