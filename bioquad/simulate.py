"""ngspice runs for the command benches, inside the folder and with the corner that signoff gives."""

import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

from .band import Band, BandError
from .measure import MeasureError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                    r"singular matrix|unable to open|too (few|many) parameters", re.I | re.M)


class SimulationError(RuntimeError):
    pass


@dataclasses.dataclass
class Corner:
    """What signoff sets for a command bench: its files, the supply and the corner's parameters."""

    header: Path
    netlist: Path
    folder: Path
    name: str
    vdd: float
    vcm: float
    vicm: float
    band: Band

    @classmethod
    def from_environment(cls):
        try:
            header, netlist, folder = (Path(os.environ[f"SIGNOFF_{key}"]) for key in ("HEADER", "NETLIST", "DIR"))
            vdd, vcm = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCM"])
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set: run this bench through signoff") from None
        vicm = float(os.environ.get("SIGNOFF_VICM") or vcm)
        for path in (header, netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")
        try:
            band = Band.parse(os.environ.get("SIGNOFF_BAND_MHZ"))
        except BandError as error:
            raise SimulationError(str(error)) from None
        return cls(header, netlist, folder, os.environ.get("SIGNOFF_CORNER", "?"), vdd, vcm, vicm, band)


SCHEMATICS = ("bq_ota", "bq_cmfb", "bq_bias", "bq_negr", "bq_comp", "bq_core", "bioquad_loops", "bioquad")
SUBCKT = re.compile(r"(?im)^\s*\.subckt\s+(\S+)")


def defined(text):
    return [name.lower() for name in SUBCKT.findall(text)]


def cells(corner):
    """Include lines for signoff's netlist and for each schematic in cells/ that it does not supply.

    A drawn cell comes only from signoff's extraction: its schematic file is left out with the
    helper subcircuits that it holds (an extraction is flat), and a subcircuit that two files
    define stops the run, since ngspice would silently keep one.
    """
    supplied = defined(corner.netlist.read_text())
    files, names = [corner.netlist], list(supplied)
    for name in SCHEMATICS:
        path = ROOT / "cells" / f"{name}.spice"
        own = defined(path.read_text())
        if name in supplied:
            continue
        if set(own) & set(supplied):
            raise SimulationError(f"{corner.netlist} defines {sorted(set(own) & set(supplied))} of {path.name} but not {name}")
        files.append(path)
        names += own
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise SimulationError(f"subcircuits defined twice in the deck: {twice}")
    return "\n".join([f'.include "{corner.header}"', *(f'.include "{path}"' for path in files),
                      f'.include "{ROOT / "benches" / "adc.spice"}"'])


def fixture(corner, sources, supply="dc {vdd}", test="dc {vdd*testlevel}", track="dc {vdd}", pd="dc 0"):
    """The testbench around the top level. sources holds the lines that drive the nodes sp and sn around {vicm}."""
    return "\n".join([f'.include "{ROOT / "benches" / "fixture.spice"}"', f'.include "{ROOT / "benches" / "band.spice"}"',
                      f".param vicm={corner.vicm} testlevel=0",
                      f"vdd vdd 0 {supply}", f"vtest tests 0 {test}", f"vpd pds 0 {pd}", f"vtrack track 0 {track}", sources, ""])


def tones(*terms):
    """Source lines for sp and sn: a DC level of vicm and a series stack of sine terms (frequency, differential peak)."""
    lines = []
    for side, sign, start in (("p", 1, "sp"), ("n", -1, "sn")):
        node = start
        for index, (frequency, peak) in enumerate(terms):
            lines.append(f"vs{side}{index} {node} {side}{index} sin(0 {sign * peak / 2:g} {frequency:g})")
            node = f"{side}{index}"
        lines.append(f"vs{side}dc {node} 0 dc {{vicm}}")
    return "\n".join(lines)


# The operating point of the whole circuit falls back from plain Newton iteration to gmin stepping
# (seen in the trim and testmode decks), so the first attempt is skipped. That failed attempt took
# about 40% of each code's AC sweep.
OPTIONS = ".option noopiter"


def write_deck(corner, name, body, control):
    corner.folder.mkdir(parents=True, exist_ok=True)
    deck = corner.folder / f"{name}.sp"
    deck.write_text(f"* {name} at {corner.name}\n{cells(corner)}\n{body}\n{OPTIONS}\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
                    f"{control}\n.endc\n.end\n")
    return deck


def run(corner, name, body, control, accepted=None):
    """Write and run one deck; return its log. Any ngspice error raises.

    accepted, where given, takes the log and returns it without the messages that the caller has
    judged harmless; it raises on any of its kind that it cannot accept.
    """
    deck = write_deck(corner, name, body, control)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True, text=True)
    (corner.folder / f"{name}.log").write_text(done.stdout + done.stderr)
    found = ERRORS.search(accepted(done.stdout + done.stderr) if accepted else done.stdout + done.stderr)
    if done.returncode != 0 or found:
        raise SimulationError(f"ngspice failed on {deck}: {found[0].strip() if found else f'exit code {done.returncode}'}")
    return done.stdout + done.stderr


class Session:
    """One ngspice process in pipe mode, given control lines a block at a time, for a bench that
    chooses each analysis from the output of the last.

    Reading the netlist and the models took about 1.4 s at tt, four times the AC sweep of one trim
    code, so they are read once. Each block ends with an echo of a marker and its output is read up
    to that line, so that a failed analysis stops the bench before Python reads files that it may
    have left stale.
    """

    def __init__(self, corner, name, body):
        self.deck = write_deck(corner, name, body, "")
        self.log = corner.folder / f"{name}.log"
        self.transcript = ""
        self.blocks = 0
        self.process = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=corner.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if error is None:
            self.close()
        else:
            self.process.kill()
            self.process.wait()

    def record(self, text):
        self.transcript += text
        self.log.write_text(self.transcript)

    def send(self, control):
        """Run control lines; return what ngspice printed for them. Any ngspice error raises."""
        self.blocks += 1
        marker = f"@block {self.blocks} done"
        try:
            self.process.stdin.write(f"{control}\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice stopped on {self.deck} before block {self.blocks}") from None
        lines = []
        for line in self.process.stdout:
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            self.record("".join(lines))
            raise SimulationError(f"ngspice stopped on {self.deck} in block {self.blocks}")
        text = "".join(lines)
        self.record(text)
        found = ERRORS.search(text)
        if found:
            raise SimulationError(f"ngspice failed on {self.deck}: {found[0].strip()}")
        return text

    def close(self):
        rest, _ = self.process.communicate("quit\n")
        self.record(rest)
        found = ERRORS.search(rest)
        if self.process.returncode != 0 or found:
            raise SimulationError(f"ngspice failed on {self.deck}: {found[0].strip() if found else f'exit code {self.process.returncode}'}")


def table(corner, filename, vectors):
    try:
        return read_wrdata(corner.folder / filename, vectors)
    except MeasureError as error:
        raise SimulationError(f"{filename}: {error}") from None


def report(figures):
    """Print each figure as 'name = value', the form that signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def command(name, main):
    """Run a bench's main; any failed simulation or measurement ends the bench with a non-zero exit."""
    try:
        main()
    except (SimulationError, ValueError) as error:
        sys.exit(f"{name}: {error}")
