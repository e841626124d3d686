#!/usr/bin/env python3
# ============================================================================
# divider.py    DC input resistance and tap ratios of the core
# ============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from habrad import raw  # noqa: E402

UNITS    = (0, 1, 2)
TAP_DB   = (-1.0, -9.0, -17.0)    # nominal tap ratios
DRIVE    = 1e-3                   # A into RFIN
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

FAULTS = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|"
    r"no such command|unable to open|too (few|many) parameters|"
    r"could not find a valid modelname|singular matrix",
    re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    pass


def existing(name):
    value = os.environ.get(name, "").strip()
    if not value or not Path(value).is_file():
        raise BenchError(f"{name} names no file: {value!r}")
    return Path(value).resolve()


# ----------------------------------------------------------------------------
# Probe points in the core
# ----------------------------------------------------------------------------

def core_lines(netlist):
    """Instance lines of the core subcircuit, continuations joined."""
    lines, inside = [], False
    for line in netlist.read_text().splitlines():
        word = line.strip().lower()
        if word.startswith(".subckt core "):
            inside = True
        elif inside and word.startswith(".ends"):
            break
        elif inside and word.startswith("+") and lines:
            lines[-1] += " " + line.strip()[1:]
        elif inside and word and not word.startswith("*"):
            lines.append(line.strip())
    if not inside:
        raise BenchError(f"{netlist} holds no subcircuit core")
    return lines


def on_net(node, net):
    """Whether a node of a resistance extraction is a piece of net."""
    return node == net or node.startswith(net + "__")


def probes(netlist):
    """Each unit's tap, at its coupling capacitor, and its M1 sources.

    A flat resistance extraction splits every net into pieces, so the tap is
    read on the coupling capacitor's top plate and the reference on the
    source pieces of the devices whose gate is the unit's G1. In the
    schematic both are the core's own nets.
    """
    lines = core_lines(netlist)
    flat = any(on_net(word, "xd0_g1") for line in lines for word in line.split())
    if not flat:
        return {unit: (f"xcore.tap{unit}", ["0"]) for unit in UNITS}

    found = {}
    for unit in UNITS:
        gate = f"xd{unit}_g1"
        taps, sources = [], []
        for line in lines:
            words = line.split()
            model = next((w for w in words if w.startswith("sky130_fd_pr__")), "")
            if model.startswith("sky130_fd_pr__nfet") and on_net(words[2], gate):
                # Magic may swap drain and source
                sources += [f"xcore.{w}" for w in (words[1], words[3])
                            if on_net(w, "VSS")]
            elif model.startswith("sky130_fd_pr__cap_mim") and on_net(words[2], gate):
                taps.append(f"xcore.{words[1]}")
        if len(taps) != 1 or len(sources) != 2:
            raise BenchError(f"unit {unit}: found {len(taps)} coupling "
                             f"capacitors and {len(sources)} M1 halves on {gate}")
        found[unit] = (taps[0], sources)
    return found


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

def deck(header, netlist, vectors):
    return "\n".join([
        "Habrad termination DC ratios",
        f'.include "{header}"', f'.include "{netlist}"',
        "",
        "* Supplies held at VSS, so that only the chain carries current",
        "VSUP  VDD 0 0",
        "VVB   VB 0 0",
        f"IRF   0 RFIN {DRIVE:g}",
        "XCORE RFIN VB OUTN0 OUTP0 OUTN1 OUTP1 OUTN2 OUTP2 VDD 0 core",
        "",
        ".control",
        "op",
        f"write divider.raw {' '.join(vectors)}",
        ".endc",
        ".end", ""])


def simulate(folder, text):
    (folder / "divider.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "divider.sp"], cwd=folder,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "divider.log").write_text(output)
    fault = FAULTS.search(output)
    if result.returncode != 0 or fault:
        raise BenchError(f"ngspice failed; see {folder / 'divider.log'}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = existing("SIGNOFF_HEADER")
    netlist = existing("SIGNOFF_NETLIST")
    (folder / ".spiceinit").write_text(SPICEINIT)

    points = probes(netlist)
    vectors = ["v(rfin)"]
    for tap, sources in points.values():
        vectors += [f"v({tap})"] + [f"v({s})" for s in sources if s != "0"]
    simulate(folder, deck(header, netlist, vectors))
    data = raw.read(folder / "divider.raw")

    def volts(node):
        return 0.0 if node == "0" else float(data.vector(f"v({node})").real[0])

    rfin = volts("rfin")
    values = {"rin_ohm": rfin / DRIVE}
    shared = 0.0
    for unit, (tap, sources) in points.items():
        # the worse of the two M1 halves
        errors = [20 * math.log10((volts(tap) - volts(s)) / rfin) - TAP_DB[unit]
                  for s in sources]
        values[f"tap{unit}_error_db"] = max(errors, key=abs)
        shared = max([shared] + [abs(volts(s)) / DRIVE for s in sources])

    # return resistance that the chain shares with the sources
    values["shared_return_mohm"] = round(1e3 * shared, 3)

    for name, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, raw.RawFileError, KeyError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
