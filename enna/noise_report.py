"""Noise bench post step: operating-point fallbacks and the largest contributors of each state."""

import os
import re
import sys
from pathlib import Path

STATES = ("reset", "amplify", "hold")
FALLBACK = "Transient op started"
TOP = 5

# generators inside one device; a device's own total carries none of these suffixes
GENERATORS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb",
              "rd", "rg", "rs", "corl", "thermal", "flicker"}
TERM = re.compile(r"^onoise_total[._](\S+) = (\S+)\s*$")


class ReportError(Exception):
    pass


def fallbacks(log_text):
    return log_text.count(FALLBACK)


def device_terms(text):
    """Each device's integrated output noise (V rms) from an ngspice 'print all' of the noise plot."""
    terms = {}
    for line in text.splitlines():
        match = TERM.match(line)
        if not match:
            continue
        name, value = match.groups()
        last = re.split(r"[._]", name)[-1]
        if last in GENERATORS:
            continue
        try:
            terms[name] = float(value)
        except ValueError as error:
            raise ReportError(f"unreadable noise term: {line.strip()}") from error
    if not terms:
        raise ReportError("no device noise terms")
    return terms


def largest(terms, count=TOP):
    return sorted(terms.items(), key=lambda item: (-item[1], item[0]))[:count]


def report(folder):
    log = folder / "run.log"
    if not log.is_file():
        raise ReportError(f"missing {log}")
    lines = []
    for state in STATES:
        path = folder / f"noise_{state}.txt"
        if not path.is_file():
            raise ReportError(f"missing {path}")
        for rank, (name, volts) in enumerate(largest(device_terms(path.read_text())), start=1):
            lines.append(f"contributor {state} {rank}: {name} {volts * 1e6:.2f} uV at the state's output")
    count = fallbacks(log.read_text(errors="replace"))
    lines.append(f"op_fallbacks = {count}")
    return lines, count


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        lines, count = report(folder)
    except ReportError as error:
        print(f"noise report: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    if count:
        print(f"noise report: {count} analyses fell back to a transient operating point", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
