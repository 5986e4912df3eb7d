import contextlib
import fcntl
import math
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

DECKS = Path(__file__).parent / "decks"

# ngspice prints these and still prints currents afterwards; a failed gmin stepping is a
# link of a chain, read below
FAILURES = (
    re.compile(r"source stepping failed", re.I),
    re.compile(r"transient op", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"iteration limit", re.I),
    re.compile(r"singular matrix", re.I),
    re.compile(r"no convergence", re.I),
    re.compile(r"^\s*error", re.I),
)
GMIN_STEPPED = re.compile(r"gmin stepping completed", re.I)
# ngspice falls back from dynamic to true gmin stepping and then to source stepping; a link
# that fails is forgiven when a later link of the same chain completes.
LINK_FAILED = re.compile(r"gmin stepping failed", re.I)
CHAIN_COMPLETED = re.compile(r"(gmin|source) stepping completed", re.I)
VALUE = re.compile(r"^(\S+?)(\[\d+\])?\s+=\s+(\S+)\s*$")
BEGIN = re.compile(r"^UTDRIP BEGIN (\S+) (\S+)\s*$")
END = re.compile(r"^UTDRIP END (\S+) (\S+)\s*$")


class SpiceError(Exception):
    pass


@dataclass
class Block:
    state: str
    observation: str
    values: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    closed: bool = False
    damage: str = ""     # the log itself is cut or garbled here
    gmin_stepped: bool = False

    @property
    def converged(self):
        return self.closed and not self.failures


def render(template, **context):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(DECKS), undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True)
    return environment.get_template(template).render(**context)


@contextlib.contextmanager
def claim(folder):
    """Hold a run folder for one job; a second job given the same folder fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / ".claim", "w") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            raise SpiceError(f"run folder {folder} is in use by another job") from None
        yield folder


def run(deck, folder, name="deck", reuse=False, exit_codes=(0,)):
    """exit_codes: what ngspice may return. It returns 1 when the last analysis of a batch run
    stopped, which a caller that reads every block's messages can accept."""
    folder = Path(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    with claim(folder):
        if reuse and log_path.is_file() and deck_path.is_file() and deck_path.read_text() == deck:
            return log_path.read_text(errors="replace")
        if shutil.which("ngspice") is None:
            raise SpiceError("ngspice is not on PATH")
        log_path.unlink(missing_ok=True)
        deck_path.write_text(deck)
        done = subprocess.run(
            ["ngspice", "-b", "-o", log_path.name, deck_path.name],
            cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        if not log_path.is_file():
            raise SpiceError(f"ngspice wrote no log in {folder}: {done.stderr.strip()}")
        text = log_path.read_text(errors="replace")
    if done.returncode not in exit_codes:
        raise SpiceError(f"ngspice exited {done.returncode} in {folder}\n{text[-2000:]}")
    return text


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def parse_blocks(text):
    blocks = []
    current = None
    pending = []        # failed links of a fallback chain still running
    for line in text.splitlines():
        begin = BEGIN.match(line)
        if begin:
            if current is not None:
                current.failures += pending
                current.failures.append("block not closed")
                current.damage = "block not closed"
                blocks.append(current)
            current = Block(begin.group(1), begin.group(2))
            pending = []
            continue
        if current is None:
            continue
        end = END.match(line)
        if end:
            current.failures += pending
            pending = []
            if (end.group(1), end.group(2)) != (current.state, current.observation):
                current.failures.append(f"block closed as {end.group(1)} {end.group(2)}")
                current.damage = current.failures[-1]
            current.closed = True
            blocks.append(current)
            current = None
            continue
        if LINK_FAILED.search(line):
            pending.append(line.strip())
            continue
        for pattern in FAILURES:
            if pattern.search(line):
                current.failures += pending + [line.strip()]
                pending = []
                break
        else:
            if CHAIN_COMPLETED.search(line):
                pending = []
            if GMIN_STEPPED.search(line):
                current.gmin_stepped = True
                continue
            match = VALUE.match(line)
            if match:
                try:
                    current.values[match.group(1).lower()] = number(match.group(3))
                except ValueError:
                    current.failures.append(f"unreadable value: {line.strip()}")
    if current is not None:
        current.failures += pending
        current.failures.append("block not closed")
        current.damage = "block not closed"
        blocks.append(current)
    return blocks


def index_blocks(blocks):
    """{(state, observation): block}; a block that appears twice is an error."""
    found = {}
    for block in blocks:
        key = (block.state, block.observation)
        if key in found:
            raise SpiceError(f"the log holds {key[0]} {key[1]} twice")
        found[key] = block
    return found


def expected_block(index, state, observation, label=None):
    """The block of one observation; missing or cut is an error, never a failure to converge."""
    block = index.get((state, observation))
    who = f"{label or state} {observation}"
    if block is None:
        raise SpiceError(f"{who}: not in the log")
    if block.damage:
        raise SpiceError(f"{who}: {block.damage}")
    return block
