"""ngspice runs of the command benches, and the errors they raise."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class BenchError(RuntimeError):
    pass


class Stalled(BenchError):
    """ngspice stopped short of the segment's end."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; this bench runs under signoff")
    return value


def header_lines(path):
    """The corner's header, less string parameters such as the stimulus name, which ngspice cannot parse."""
    kept = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.I)
        if match and not re.fullmatch(r"[-+0-9.eE]+[a-zA-Z]*", match[2]):
            continue
        kept.append(line)
    return kept


def simulate(deck):
    log = deck.with_suffix(".log")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log.open("w"),
                          stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(error|fatal)\b|timestep too small|aborted|cannot open|singular matrix", line, re.I)]
    if done.returncode != 0 or bad:
        kind = Stalled if any("timestep too small" in line.lower() for line in bad) else BenchError
        raise kind(f"ngspice failed on {deck.name} (exit {done.returncode}): {'; '.join(bad[:3])}")
    return text
