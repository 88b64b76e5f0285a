# ------------------------------------------------------------
# deck.py  Bench decks written from templates and run
# ------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

from .netlist import DEVICES

BLOCK_START = re.compile(r"^\*@units\s+(\S+)\s*$")
BLOCK_END   = re.compile(r"^\*@end\s*$")
INCLUDE     = re.compile(r"^(\.inc(?:lude)?)\s+(\S+)\s*$", re.IGNORECASE)
PRINTED     = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
TROUBLE     = re.compile(r"error|failed!|aborted|fatal", re.IGNORECASE)


def expand(text, units):
    """Template text with each *@units block repeated for every unit.

    Inside a block that starts with `*@units M1` and ends with `*@end`,
    `{unit}` stands for the unit's instance name in the core.
    """
    output, block, device, opened = [], None, None, 0
    for number, line in enumerate(text.splitlines(), start=1):
        start, end = BLOCK_START.match(line), BLOCK_END.match(line)
        if start:
            if block is not None:
                raise ValueError(f"line {number}: *@units inside the block of line {opened}")
            device = start.group(1).upper()
            if device not in DEVICES:
                raise ValueError(f"line {number}: unknown device {start.group(1)}")
            if not units.get(device):
                raise ValueError(f"line {number}: no unit of {device} to repeat")
            block, opened = [], number
        elif end:
            if block is None:
                raise ValueError(f"line {number}: *@end without *@units")
            for unit in units[device]:
                output += [body.replace("{unit}", unit.name) for body in block]
            block = None
        elif block is not None:
            block.append(line)
        elif "{unit}" in line:
            raise ValueError(f"line {number}: {{unit}} outside a *@units block")
        else:
            output.append(line)
    if block is not None:
        raise ValueError(f"line {opened}: *@units block has no *@end")
    return "\n".join(output) + "\n"


def write_deck(template, units, netlist, header):
    """Deck text from a template, with the run's cells and corner header.

    Relative includes are resolved from the template's folder. The header
    goes last, so that its vdd parameter overrides the template's own.
    """
    template = Path(template)
    try:
        text = template.read_text()
    except FileNotFoundError:
        raise ValueError(f"{template}: file not found") from None
    try:
        lines = expand(text, units).splitlines()
    except ValueError as error:
        raise ValueError(f"{template}:{error}") from None

    output = [lines[0], f".include {Path(netlist).resolve()}"]
    ended = False
    for line in lines[1:]:
        match = INCLUDE.match(line.strip())
        if match and not Path(match.group(2)).is_absolute():
            line = f"{match.group(1)} {(template.parent / match.group(2)).resolve()}"
        if line.strip().lower() == ".end":
            output.append(f".include {Path(header).resolve()}")
            ended = True
        output.append(line)
    if not ended:
        raise ValueError(f"{template}: no .end line")
    return "\n".join(output) + "\n"


def run_ngspice(deck, folder):
    """Run a deck in batch mode and return the figures that it printed.

    ngspice exits 0 after most errors, so the log is searched as well.
    """
    deck = Path(deck)
    log = Path(folder) / (deck.stem + ".log")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    trouble = [line.strip() for line in text.splitlines() if TROUBLE.search(line)]
    if result.returncode or trouble:
        shown = trouble[0] if trouble else f"exit status {result.returncode}"
        raise ValueError(f"ngspice: {shown}; see {log}")
    return [(match.group(1), float(match.group(2)))
            for match in map(PRINTED.match, text.splitlines()) if match]
