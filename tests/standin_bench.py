"""Run a bench deck on stand-in cells, as signoff runs it on the real ones."""

import re
import subprocess

FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")
ERROR = re.compile(r"(?i)\s*error\b")


def run_on_standins(tmp_path, title, cells, lines, vdd, timeout=1800):
    """Write the deck's lines behind a title, the stand-ins' include and vdd, run ngspice in tmp_path,
    and return the log, the figures printed as "name = number" and the error lines."""
    header = [title, f".include {cells}"]
    if vdd is not None:
        header.append(f".param vdd={vdd}")
    deck = tmp_path / "run.sp"
    deck.write_text("\n".join(header + lines) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=timeout)
    text = done.stdout + done.stderr
    (tmp_path / "run.log").write_text(text)
    figures = {match[1]: float(match[2]) for match in FIGURE.finditer(text)}
    errors = [line for line in text.splitlines() if ERROR.match(line)]
    return text, figures, errors
