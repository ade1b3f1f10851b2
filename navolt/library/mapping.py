# ------------------------------------------------------------------------------
# mapping.py    design mapped onto the library and proven equal
# ------------------------------------------------------------------------------

import hashlib
import json
import os
import re
import shutil
import subprocess
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from .. import kit

ROOT = Path(__file__).resolve().parent.parent.parent

# time steps of equiv_simple, equiv_induct and sat's temporal induction; a combinational
# design closes at the first
STEPS = 4


class MappingError(RuntimeError):
    pass


@dataclass
class Proof:
    equivalences: int
    length: int
    steps: int


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def quoted(path):
    return '"' + str(Path(path).resolve()) + '"'


# ==============================================================================
# Yosys
# ==============================================================================

def run_yosys(script, folder, name):
    """Run a Yosys script kept as folder/name.ys; return the exit status and the log."""
    yosys = shutil.which("yosys")
    if yosys is None:
        raise MappingError("yosys is not on the path")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path, log = folder / f"{name}.ys", folder / f"{name}.log"
    path.write_text(script)
    if log.exists():
        log.unlink()
    # abc keeps its temporary files under TMPDIR, and Yosys its cache of libraries; both in
    # /tmp, as in CI
    done = subprocess.run([yosys, "-q", "-l", str(log), "-s", str(path)], cwd=folder,
                          env=dict(os.environ, TMPDIR="/tmp"), capture_output=True, text=True)
    text = log.read_text(errors="replace") if log.is_file() else ""
    return done.returncode, text + done.stderr


def yosys_error(text, status):
    """The first ERROR line of a log, or the exit status when there is none."""
    found = re.search(r"^ERROR: (.*?)(?=ERROR: |$)", text, re.MULTILINE)
    if found:
        return found.group(1).strip()
    last = text.strip().splitlines()[-1:] or ["no output"]
    return f"Yosys stopped with status {status} and no ERROR line, its last line: {last[0].strip()}"


def read_json(path, what):
    try:
        return json.loads(Path(path).read_text())["modules"]
    except (OSError, ValueError, KeyError) as error:
        raise MappingError(f"{what}: Yosys wrote no readable {Path(path).name} ({error})") from error


# ==============================================================================
# Steps
# ==============================================================================

def library_cells(library, folder):
    """Cell names of a navolt library; a missing, unreadable or foreign library fails."""
    library = Path(library)
    if not library.is_file():
        raise MappingError(f"library {shown(library)} is missing; run make lib")
    try:
        text = library.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MappingError(f"library {shown(library)} is unreadable: {error}") from error
    if not re.match(r'\s*library\s*\(\s*"?navolt_', text):
        raise MappingError(f"library {shown(library)} is unreadable: it is not a library written by navolt")
    status, log = run_yosys(f"read_liberty -lib {quoted(library)}\nwrite_json library.json\n", folder, "library")
    if status:
        raise MappingError(f"library {shown(library)} is unreadable: {yosys_error(log, status)}")
    cells = sorted(read_json(folder / "library.json", f"library {shown(library)}"))
    if not cells:
        raise MappingError(f"library {shown(library)} is unreadable: Yosys finds no cell in it")
    return cells


def netlist_header(source, top, library, cells):
    names = ", ".join(kit.short_name(cell) for cell in cells)
    return (f"// Written by navolt map (python -m navolt map): {shown(source)}, module {top},\n"
            f"// synthesised by Yosys synth and mapped by abc -liberty onto {shown(library)},\n"
            f"// whose cells are {names}.\n")


def synthesise(source, top, library, netlist, folder, cells):
    """Map the source onto the library and write the netlist with navolt's header."""
    source, library, netlist = Path(source), Path(library), Path(netlist)
    if not source.is_file():
        raise MappingError(f"source {shown(source)} is missing")
    if netlist.resolve() == source.resolve():
        raise MappingError(f"the netlist would overwrite the source {shown(source)}")
    # Yosys keeps ABC's form of a library under TMPDIR, named by the library's path and
    # trusted while it is no older than the file to the second; ABC reads a copy named by
    # its content, so that a rewritten library never meets a stale entry
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / f"abc_{hashlib.sha256(library.read_bytes()).hexdigest()[:16]}.lib"
    for old in folder.glob("abc_*.lib"):
        if old != copy:
            old.unlink()
    if not copy.exists():
        shutil.copyfile(library, copy)
    written = folder / "yosys_netlist.v"
    script = (f"read_verilog {quoted(source)}\n"
              f"synth -top {top}\n"
              f"abc -liberty {quoted(copy)}\n"
              f"opt_clean\n"
              f"write_verilog -noattr {quoted(written)}\n")
    status, log = run_yosys(script, folder, "synthesis")
    if status:
        error = yosys_error(log, status)
        if error.startswith("ABC failed"):
            error += " (ABC maps onto a library only when it holds a buffer, an inverter and a two-input gate)"
        raise MappingError(f"synthesis failed: {error}")
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(netlist_header(source, top, library, cells) + written.read_text())
    written.unlink()


def census(netlist, top, library, folder):
    """Count of every library cell in a mapped netlist, read back as written."""
    script = (f"read_liberty -lib {quoted(library)}\n"
              f"read_verilog {quoted(netlist)}\n"
              f"hierarchy -check -top {top}\n"
              f"write_json census.json\n")
    status, log = run_yosys(script, folder, "census")
    if status:
        raise MappingError(f"netlist {shown(netlist)} is not readable with the library: {yosys_error(log, status)}")
    modules = read_json(folder / "census.json", f"netlist {shown(netlist)}")
    navolt = {name for name, module in modules.items() if "blackbox" in module.get("attributes", {})}
    counts = Counter(cell["type"] for cell in modules[top]["cells"].values())
    internal = sorted(name for name in counts if name.startswith("$"))
    foreign = sorted(name for name in counts if name not in navolt and name not in internal)
    problems = []
    if not set(counts) & navolt:
        problems.append("holds no navolt cell")
    if internal:
        problems.append("still holds unmapped internal gates " + ", ".join(f"{counts[n]} {n}" for n in internal))
    if foreign:
        problems.append("holds cells outside the library " + ", ".join(f"{counts[n]} {n}" for n in foreign))
    if problems:
        raise MappingError(f"netlist {shown(netlist)} " + "; ".join(problems))
    return counts


def proof_script(source, top, netlist, library, steps):
    return (
        f"read_verilog {quoted(source)}\n"
        f"hierarchy -check -top {top}\n"
        f"proc\n"
        f"flatten -noscopeinfo\n"
        f"rename {top} gold\n"
        f"design -stash gold\n"
        # cell models from the library's functions
        f"read_liberty {quoted(library)}\n"
        f"read_verilog {quoted(netlist)}\n"
        f"hierarchy -check -top {top}\n"
        f"proc\n"
        f"flatten -noscopeinfo\n"
        f"rename {top} gate\n"
        f"design -stash gate\n"
        f"design -copy-from gold -as gold gold\n"
        f"design -copy-from gate -as gate gate\n"
        # only the ports are matched: every other name is made private
        f"rename -hide w:* i:* o:* %u %d\n"
        f"miter -equiv -flatten -make_outputs gold gate miter\n"
        f"equiv_make gold gate equiv\n"
        f"equiv_simple -seq {steps} equiv\n"
        f"equiv_induct -seq {steps} equiv\n"
        # registers, which a combinational design has none of, start at zero in both
        f"sat -tempinduct -prove trigger 0 -set-init-zero -maxsteps {steps} -show-inputs -show-outputs miter\n"
        f"equiv_status -assert equiv\n"
    )


def counterexample(text):
    """Signal values of the failing base case, as name=bits."""
    tail = text.split("model found for base case", 1)[1]
    rows = re.findall(r"^\s+\d+\s+\\(\S+)\s+\S+\s+\S+\s+([01xz]+)\s*$", tail, re.MULTILINE)
    return " ".join(f"{name}={bits}" for name, bits in rows) or "not printed"


def verdict(text, status, steps):
    """Proof from the log of proof_script; a failed or undecided proof raises, by name."""
    if "model found for base case: FAIL!" in text:
        raise MappingError(f"proof fails: the mapped netlist differs from the source ({counterexample(text)})")
    if re.search(r"^ERROR: ", text, re.MULTILINE) and "unproven $equiv cells in 'equiv_status -assert'" not in text:
        raise MappingError(f"proof undecided: Yosys error: {yosys_error(text, status)}")
    if "Reached maximum number of time steps" in text:
        raise MappingError(f"proof undecided: sat's induction did not close within {steps} time steps")
    if "Interrupted SAT solver: TIMEOUT!" in text:
        raise MappingError("proof undecided: sat timed out")
    summaries = re.findall(r"Found (\d+) \$equiv cells in equiv:\s*\n\s*Of those cells (\d+) are proven "
                           r"and (\d+) are unproven", text)
    closed = re.findall(r"Trying induction with length (\d+) \*\*", text)
    if not summaries or not closed or "Induction step proven: SUCCESS!" not in text:
        raise MappingError("proof undecided: unparsed log, no equiv_status summary or sat verdict")
    total, proven, unproven = (int(value) for value in summaries[-1])
    if unproven or proven != total:
        raise MappingError(f"proof undecided: {unproven} of {total} unproven equivalences")
    if total == 0:
        raise MappingError("proof undecided: equiv_make matched no output")
    if status:
        raise MappingError(f"proof undecided: Yosys stopped with status {status}")
    return Proof(equivalences=total, length=int(closed[-1]), steps=steps)


def prove(source, top, netlist, library, folder, steps=STEPS):
    """Prove the mapped netlist equal to the source, with cell models read from the library."""
    status, log = run_yosys(proof_script(source, top, netlist, library, steps), Path(folder), "proof")
    return verdict(log, status, steps)


# ==============================================================================
# Command
# ==============================================================================

def map_design(source, top, library, folder, log=print):
    """Synthesise, count and prove; return the cell counts and the proof."""
    started = time.time()
    folder = Path(folder)
    cells = library_cells(library, folder)
    netlist = folder / f"{top}.v"
    synthesise(source, top, library, netlist, folder, cells)
    counts = census(netlist, top, library, folder)
    log(f"map: {shown(source)} onto {shown(library)} ({len(cells)} cells), netlist {shown(netlist)}")
    for name in sorted(counts):
        log(f"map: {counts[name]:6d} {kit.short_name(name)}")
    log(f"map: {sum(counts.values()):6d} cells of {len(counts)} kinds")
    proof = prove(source, top, netlist, library, folder)
    log(f"map: proof: {proof.equivalences} of {proof.equivalences} output equivalences proven by "
        f"equiv_simple and equiv_induct, sat's induction closed at length {proof.length} of {proof.steps}")
    log(f"map: pass, {time.time() - started:.1f} s")
    return counts, proof
