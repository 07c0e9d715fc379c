import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
WIRES = ROOT / "cells/tick_wires.spice"
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
set numdgt=10
set num_threads=1
"""

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
KIT_NAME = re.compile(r"\bsky130_fd_sc_hd__\w+")


def environment():
    """The sign-off variables a command bench needs; a missing one is an error."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names} | {"SIGNOFF_SEED": os.environ.get("SIGNOFF_SEED", "")}


def kit_subckts(text, defined):
    """Kit standard cells used in text but not yet defined, copied from the kit's netlist."""
    wanted = sorted(set(KIT_NAME.findall(text)) - set(defined))
    if not wanted:
        return ""
    library = KIT_CELLS.read_text()
    blocks = []
    for name in wanted:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", library, re.MULTILINE | re.DOTALL)
        if not match:
            raise RuntimeError(f"{name} is not in {KIT_CELLS}")
        blocks.append(match.group(0))
    return "\n".join(blocks) + "\n"


def assemble(env, body, core=True):
    """A whole deck: title, header, cells, the wire loads, tick_core and the bench body."""
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    parts = [netlist, WIRES.read_text()]
    if core:
        parts.append((ROOT / "cells/tick_core.spice").read_text())
    parts.append(body)
    text = "\n".join(parts)
    extra = kit_subckts(text, SUBCKT.findall(text))
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    return "\n".join([header, netlist, extra] + parts[1:])


def run_ngspice(folder, name, deck, timeout=3600, stops=False):
    """Run one deck in the run folder; a non-zero exit or an ngspice error is a failure.

    With stops, the deck may pause its transient on its own stop conditions and resume it.
    Each interruption must then follow a met condition, and a resume that would start the
    run afresh is still a failure. An aborted analysis fails in either mode.
    """
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=timeout)
    text = log.read_text()
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited {result.returncode} on {path}; see {log}")
    check_log(text, log, stops)
    return text


def check_log(text, log, stops=False):
    met = 0
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or " failed!" in lowered:
            raise RuntimeError(f"ngspice: {line.strip()} in {log}")
        if stops and "condition met: stop" in lowered:
            met += 1
        elif "simulation interrupted" in lowered:
            if not stops or met == 0:
                raise RuntimeError(f"ngspice: {line.strip()} in {log}")
            met -= 1
        elif "aborted" in lowered or (stops and "run starting" in lowered):
            raise RuntimeError(f"ngspice: {line.strip()} in {log}")


def measured(text, name):
    """Value of an 'echo NAME = VALUE' line; missing or unparsed is an error."""
    match = re.search(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise RuntimeError(f"no value for {name}")
    return float(match.group(1))


def logic_binary(folder):
    """Copy the compiled logic into the run folder (ngspice lowercases model strings)."""
    built = ROOT / "build/rtl/tick_main"
    if not built.is_file():
        raise RuntimeError(f"{built} is missing: run make rtl")
    shutil.copy(built, Path(folder) / "tick_main")
