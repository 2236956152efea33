"""The ngspice driver that the tester, the model and the noise check share."""

from __future__ import annotations

import os
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_VDD = 1.2
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

ERROR_PATTERN = re.compile(
    r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|timestep too small"
    r"|no such command|not a valid .* line|undefined parameter|unable to open|cannot open|command '\w+' failed"
    r"|no such file or directory|run spice anyway|no circuits? loaded|circuits loaded|unknown subckt"
    r"|too (few|many) parameters for subcircuit", re.I)
# A batch deck's measures fail with these, and the lines that use them go on
MEASURE_FAILURE = re.compile(r"out of interval|RHS .* invalid|no such variable", re.I)
_PROMPT = re.compile(r"^ngspice \d+ -> ")
_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
_SUBCKT = re.compile(r"(?im)^\s*\.subckt\s+(\S+)")
_INCLUDE = re.compile(r"(?im)^\s*\.include\s+['\"]?([^'\"\s]+)['\"]?\s*$")

# A good reply is a few dozen lines. We stop reading at this count, so a
# simulator that keeps printing fails instead of stalling.
REPLY_LINE_LIMIT = 200_000


class SimulationError(Exception):
    pass


def cpu_seconds(pid: int, error: type[Exception] = SimulationError) -> float:
    """User and system CPU time of a running process, from /proc/PID/stat."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    except OSError:
        raise error(f"cannot read the CPU time of ngspice (process {pid})") from None
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def ngspice_environment(run_folder: Path, require_spiceinit: bool = True,
                        error: type[Exception] = SimulationError) -> dict[str, str]:
    """The environment for ngspice in a run folder, pointing it at the .spiceinit that loads the OSDI models.

    ngspice reads the run folder's own .spiceinit first, then the one in $SPICE_USERINIT_DIR,
    which is where the sign-off tool puts it.
    """
    environment = dict(os.environ)
    for folder in (run_folder, os.environ.get("SPICE_USERINIT_DIR")):
        if folder and (Path(folder) / ".spiceinit").is_file():
            environment["SPICE_USERINIT_DIR"] = str(folder)
            return environment
    if require_spiceinit:
        raise error(f"no .spiceinit in {run_folder} or $SPICE_USERINIT_DIR, so ngspice would load no OSDI models")
    return environment


def errors_in(lines: list[str]) -> list[str]:
    return [line.strip() for line in lines if ERROR_PATTERN.search(line)]


# Pipe mode

class Session:
    """One ngspice process in pipe mode, asked one batch of commands at a time."""

    def __init__(self, folder: Path, name: str, require_spiceinit: bool = True, program: str = "ngspice",
                 error: type[Exception] = SimulationError):
        self.folder, self.name, self.program, self.error = Path(folder), name, program, error
        self.require_spiceinit = require_spiceinit
        self.process: subprocess.Popen | None = None
        self.transcript = None
        self.replies = 0

    def start(self, deck: Path) -> None:
        environment = ngspice_environment(self.folder, self.require_spiceinit, self.error)
        self.transcript = open(self.folder / f"{self.name}.log", "w")
        try:
            self.process = subprocess.Popen([self.program, "-p"], cwd=self.folder, env=environment, text=True, bufsize=1,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except OSError as error:
            self.abandon()
            raise self.error(f"cannot start {self.program}: {error}") from None

        # Unsetting interactive makes ngspice exit on a numparam error instead of
        # waiting on stdin for an answer to "Run Spice anyway? y/n".
        reply = self.ask(["unset interactive", "set noaskquit", "set nomoremode", f"source {deck}"], f"loading {deck}")
        if not any(line.startswith("Circuit:") for line in reply):
            self.abandon()
            raise self.error(f"ngspice loaded no circuit from {deck}; see {self.transcript.name}")

    @property
    def pid(self) -> int:
        if self.process is None:
            raise self.error("ngspice is not running")
        return self.process.pid

    def ask(self, commands: list[str], task: str) -> list[str]:
        """Send commands and return ngspice's reply, failing on any error text in it."""
        if self.process is None:
            raise self.error("ngspice is not running")
        self.replies += 1
        marker = f"girt-reply-{self.replies}"
        try:
            self.process.stdin.write("\n".join(commands + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except OSError:
            self.abandon()
            raise self.error(f"ngspice ended before {task}; see {self.transcript.name}") from None

        # Read up to the marker
        reply = []
        for _ in range(REPLY_LINE_LIMIT):
            line = self.process.stdout.readline()
            if not line:
                self.abandon()
                raise self.error(f"ngspice ended during {task}: {self.tail(reply)}")
            line = _PROMPT.sub("", line.rstrip("\n"))
            self.transcript.write(line + "\n")
            if line == marker:
                break
            if line.rstrip().endswith("y/n ?"):
                self.abandon()
                raise self.error(f"ngspice asked a question during {task}: {self.tail(reply + [line])}")
            if line not in commands:
                reply.append(line)
        else:
            self.abandon()
            raise self.error(f"ngspice sent over {REPLY_LINE_LIMIT} lines without finishing {task}")

        errors = errors_in(reply)
        if errors:
            self.abandon()
            raise self.error(f"ngspice failed during {task}: {'; '.join(errors[:3])}")
        return reply

    @staticmethod
    def tail(reply: list[str]) -> str:
        text = " | ".join(line.strip() for line in reply[-6:] if line.strip())
        return text or "no output"

    def close(self) -> None:
        """Quit ngspice and wait for it. Any output after quit ends up in the transcript."""
        if self.process is None:
            return
        process, self.process = self.process, None
        try:
            process.stdin.write("quit\n")
            process.stdin.close()
        except OSError:
            pass
        for _ in range(REPLY_LINE_LIMIT):
            line = process.stdout.readline()
            if not line:
                break
            self.transcript.write(line)
        else:
            process.kill()
        process.wait()
        process.stdout.close()
        self.transcript.close()

    def abandon(self) -> None:
        """Kill ngspice after a failure. It can hang at the end of its input after an error, so it is never asked to quit."""
        if self.process is not None:
            process, self.process = self.process, None
            process.kill()
            process.wait()
            for stream in (process.stdin, process.stdout):
                try:
                    stream.close()
                except OSError:
                    pass
        if self.transcript is not None:
            self.transcript.close()


# Batch runs of the project's decks

def start_batch(folder: Path, name: str, error: type[Exception] = SimulationError,
                program: str = "ngspice") -> subprocess.Popen:
    """Start ngspice on FOLDER/NAME.sp. Its notes on stderr go to NAME.err, because they
    would otherwise land in the middle of the figures it prints."""
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as notes:
        try:
            return subprocess.Popen([program, "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=notes,
                                    env=ngspice_environment(folder, error=error))
        except OSError as failure:
            raise error(f"cannot start {program}: {failure}") from None


def finish_batch(process: subprocess.Popen, folder: Path, name: str, error: type[Exception] = SimulationError,
                 also: re.Pattern | None = None) -> list[str]:
    """The lines ngspice printed, once it has exited cleanly with no error text on either stream."""
    code = process.wait()
    lines = (folder / f"{name}.log").read_text().splitlines()
    everything = lines + (folder / f"{name}.err").read_text().splitlines()
    errors = errors_in(everything) + ([line.strip() for line in everything if also.search(line)] if also else [])
    if code != 0 or errors:
        raise error(f"{name} failed ({'; '.join(errors[:3]) or f'exit {code}'}); see {folder / name}.log")
    return lines


def run_batch(folder: Path, name: str, error: type[Exception] = SimulationError, also: re.Pattern | None = None,
              program: str = "ngspice") -> list[str]:
    return finish_batch(start_batch(folder, name, error, program), folder, name, error, also)


def figures(lines: list[str], required: list[str], task: str) -> dict[str, float]:
    """The NAME = VALUE lines a deck prints, each required one present once and a number."""
    found: dict[str, list[str]] = {}
    for line in lines:
        match = _FIGURE.match(line)
        if match:
            found.setdefault(match[1], []).append(match[2])
    values = {}
    for name in required:
        texts = found.get(name, [])
        if len(texts) != 1:
            raise SimulationError(f"{task} printed {name} {len(texts)} times, where once is needed")
        try:
            values[name] = float(texts[0])
        except ValueError:
            raise SimulationError(f"{task} printed {name} = {texts[0]}, which is not a number") from None
    return values


def included(text: str) -> list[str]:
    """The files that a deck's .include lines name, as written."""
    return _INCLUDE.findall(text)


def subcircuits(text: str) -> set[str]:
    return {name.lower() for name in _SUBCKT.findall(text)}


def subcircuit_ports(text: str) -> dict[str, list[str]]:
    """The ports of each subcircuit, by name, both in lower case."""
    lines: list[str] = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    found = {}
    for line in lines:
        words = line.lower().split()
        if len(words) > 1 and words[0] == ".subckt":
            names = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                names.append(word)
            found[words[1]] = names
    return found


def compose(deck: Path, header: Path, netlist: Path, replacements: dict[str, str] | None = None,
            libraries: tuple[Path, ...] = (STANDARD_CELLS,)) -> str:
    """A deck with the sign-off tool's header and cells in place of its own copies of the cells.

    An include is dropped when the file defines a subcircuit that the netlist holds, and the
    others are made absolute. The kit's standard cells follow the netlist, for the bench loads.
    Each replacement must match the deck exactly once.
    """
    text = Path(deck).read_text()
    for old, new in (replacements or {}).items():
        if text.count(old) != 1:
            raise SimulationError(f"{deck} holds '{old}' {text.count(old)} times, where the model needs it once")
        text = text.replace(old, new)
    cells = subcircuits(Path(netlist).read_text())
    lines = text.splitlines()
    body = []
    for line in lines[1:]:
        match = _INCLUDE.match(line)
        if match:
            path = Path(match[1]) if Path(match[1]).is_absolute() else ROOT / match[1]
            if not path.is_file():
                raise SimulationError(f"{deck} includes {match[1]}, which is missing")
            if subcircuits(path.read_text()) & cells:
                continue
            line = f".include {path}"
        body.append(line)
    for library in libraries:
        if not Path(library).is_file():
            raise SimulationError(f"{library} is missing")
    return "\n".join([lines[0], f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
                      *(f".include {library}" for library in libraries), *body]) + "\n"


@dataclass(frozen=True)
class Setup:
    header: Path
    netlist: Path
    folder: Path
    vdd: float

    @classmethod
    def from_environment(cls) -> Setup:
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"{' and '.join(missing)} must be set")
        folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="girt_spice_"))
        try:
            vdd = float(os.environ.get("SIGNOFF_VDD") or DEFAULT_VDD)
        except ValueError:
            raise SimulationError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a voltage") from None
        return cls(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), folder.resolve(), vdd)

    libraries: tuple[Path, ...] = (STANDARD_CELLS,)

    def run(self, deck: Path, name: str, required: list[str], replacements: dict[str, str] | None = None,
            program: str = "ngspice") -> dict[str, float]:
        """Run a deck in batch mode and return the figures it must print."""
        self.folder.mkdir(parents=True, exist_ok=True)
        for path in (self.header, self.netlist, deck):
            if not Path(path).is_file():
                raise SimulationError(f"{path} is missing")
        (self.folder / f"{name}.sp").write_text(compose(deck, self.header, self.netlist, replacements, self.libraries))
        lines = run_batch(self.folder, name, also=MEASURE_FAILURE, program=program)
        return figures(lines, required, name)
