import os
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)

# Signoff's own start-up lines, less its kit models: one thread, ten digits in echo.
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise AssertionError(f"{name} is not on PATH: the deck tests can't run")
    return path


def compile_source_stub(folder):
    """The column source as an OSDI device, so that @n...nsg13_lv_pmos[ids] has a device to read."""
    osdi = Path(folder) / "source_stub.osdi"
    subprocess.run([tool("openvaf"), str(CASES / "source_stub.va"), "-o", str(osdi)],
                   check=True, capture_output=True, text=True)
    return osdi


def copy_deck(deck, stubs, params=None, stop_at=None, vdd=1.2):
    """The bench deck with its circuit replaced by stubs of the same names and ports.

    The deck's own includes of project cells are dropped (the stubs stand for them), {vdd} comes
    from the header as signoff gives it, and params are appended after the deck so that they
    override its own. With stop_at (seconds) every transient stops there with 'timestep too small',
    as the whole-macro read does: a source that has no value from then on.
    """
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    title, body = lines[0], lines[1:]
    body = [line for line in body if not re.match(r"\s*\.include\s+\$ROOT/", line, re.I)]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    header = [title, f".param vdd={vdd}", ".temp 27"]
    header += [f".include {CASES / stub}" for stub in stubs]
    if stop_at is not None:
        header += ["Rstop stop 0 1k",
                   f"Bstop stop 0 I = time > {stop_at:g} ? sqrt(-1 - V(stop)*0) : 0"]
    tail = [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join(header + body + tail + [".end"]) + "\n"


def run_deck(deck, stubs, params=None, stop_at=None, osdi=False, vdd=1.2):
    """Run the stubbed copy on one thread in a folder of its own; return the figures and the log."""
    ngspice = tool("ngspice")
    with tempfile.TemporaryDirectory(prefix="deck_") as folder:
        init = list(SPICEINIT)
        if osdi:
            init.append(f"osdi {compile_source_stub(folder)}")
        Path(folder, ".spiceinit").write_text("\n".join(init) + "\n")
        Path(folder, "run.sp").write_text(copy_deck(deck, stubs, params, stop_at, vdd))
        environment = dict(os.environ, SPICE_USERINIT_DIR=folder, OMP_NUM_THREADS="1")
        result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return figures, log


def printed(log, names):
    """The names that the log prints as 'name = ...', with a number or without one."""
    return [name for name in names if re.search(rf"^\s*{name}\s*=", log, re.M)]


def failed_measures(log):
    """The names of the measures that found nothing, once each, in the order of the log."""
    names = re.findall(r"^\s*meas(?:ure)?\s+\w+\s+(\w+)\b.*failed!", log, re.M | re.I)
    return list(dict.fromkeys(name.lower() for name in names))


def renamed_stub(stub, nodes, folder):
    """A copy of a stub in folder with each node in nodes renamed, whole words only, so that a probe
    of it finds no such node. Returns its path, which run_deck takes in place of a stub's name."""
    text = (CASES / stub).read_text()
    for node in nodes:
        text, count = re.subn(rf"(?<![\w.]){re.escape(node)}(?![\w.])", f"{node}_gone", text)
        if count == 0:
            raise AssertionError(f"{stub} has no node {node}")
    path = Path(folder) / f"{Path(stub).stem}_without_{'_'.join(nodes)}.spice"
    path.write_text(text)
    return path


def run_decks(runs, workers=4):
    """Several run_deck calls side by side, each ngspice on one thread: {name: (figures, log)} for
    runs {name: (deck, stubs, keyword arguments of run_deck)}."""
    with ThreadPoolExecutor(max_workers=min(workers, os.cpu_count() or 1)) as pool:
        futures = {name: pool.submit(run_deck, deck, stubs, **options)
                   for name, (deck, stubs, options) in runs.items()}
        return {name: future.result() for name, future in futures.items()}
