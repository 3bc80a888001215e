"""ngspice runs for putik benches."""

import os
import re
import subprocess
import threading
from pathlib import Path

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
OSDI = f"{PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi"
MODELS = {p: f"{PDK_ROOT}/asap7/models/ngspice/7nm_{p.upper()}.pm" for p in ("tt", "ss", "ff")}

# Corners as locked for sign-off
CORNERS = {
    "tt": dict(process="tt", vdd=0.700, temp=25, rscale=1.0, cscale=1.0),
    "ss_cold": dict(process="ss", vdd=0.665, temp=0, rscale=1.2, cscale=1.2),
    "ss_hot": dict(process="ss", vdd=0.665, temp=105, rscale=1.2, cscale=1.2),
    "ff_cold": dict(process="ff", vdd=0.735, temp=0, rscale=0.8, cscale=0.8),
    "ff_hot": dict(process="ff", vdd=0.735, temp=105, rscale=0.8, cscale=0.8),
}

# Crossings of the specification's ranges, run outside sign-off
CROSSINGS = {
    # process against the other end of supply and temperature
    "tt_low_hot": dict(process="tt", vdd=0.665, temp=105, rscale=1.0, cscale=1.0),
    "tt_high_cold": dict(process="tt", vdd=0.735, temp=0, rscale=1.0, cscale=1.0),
    "ss_high_cold": dict(process="ss", vdd=0.735, temp=0, rscale=1.2, cscale=1.2),
    "ff_low_hot": dict(process="ff", vdd=0.665, temp=105, rscale=0.8, cscale=0.8),
    # passives against the transistors
    "ss_cold_rc_fast": dict(process="ss", vdd=0.665, temp=0, rscale=0.8, cscale=0.8),
    "ss_hot_rc_fast": dict(process="ss", vdd=0.665, temp=105, rscale=0.8, cscale=0.8),
    "ff_cold_rc_slow": dict(process="ff", vdd=0.735, temp=0, rscale=1.2, cscale=1.2),
    "ff_hot_rc_slow": dict(process="ff", vdd=0.735, temp=105, rscale=1.2, cscale=1.2),
    "tt_r_high_c_low": dict(process="tt", vdd=0.700, temp=25, rscale=1.2, cscale=0.8),
    "ss_cold_r_high_c_low": dict(process="ss", vdd=0.665, temp=0, rscale=1.2, cscale=0.8),
    "ff_hot_r_high_c_low": dict(process="ff", vdd=0.735, temp=105, rscale=1.2, cscale=0.8),
}

ALL_CORNERS = {**CORNERS, **CROSSINGS}

# ngspice's running report of the simulated time, on stdout or stderr
REFERENCE = re.compile(rb"Reference value\s*:\s*([-+0-9.eE]+)")

ABORT_PATTERNS = [
    r"simulation\(s\) aborted",
    r"doAnalyses: TRAN:\s+Timestep too small",
    r"timestep too small",
    r"singular matrix.*no convergence",
    r"^Error",
    r"\berror:",
    r"could not find a valid modelname",
    r"unknown subckt",
    r"Fatal",
]


class SpiceError(RuntimeError):
    """An ngspice run that failed or aborted."""


def header_for(corner, extra_params=None):
    """Write the corner header that signoff would give, for runs outside signoff."""
    c = ALL_CORNERS[corner]
    lines = [
        f"* {corner}",
        f".include {MODELS[c['process']]}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        f".param rscale={c['rscale']}",
        f".param cscale={c['cscale']}",
    ]
    for key, value in (extra_params or {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def corner_from_env():
    """Corner settings from the signoff environment, or the typical corner."""
    name = os.environ.get("SIGNOFF_CORNER", "tt")
    if name not in ALL_CORNERS:
        raise SpiceError(f"unknown corner {name!r}")
    c = dict(ALL_CORNERS[name])
    for key in ("vdd", "temp", "rscale", "cscale"):
        env = os.environ.get(f"SIGNOFF_{key.upper()}")
        if env:
            c[key] = float(env)
    c["name"] = name
    return c


def write_spiceinit(folder):
    """Give a run folder its one-thread .spiceinit with the BSIM-CMG model."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    Path(folder, ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")


def drain(stream, chunks, progress):
    """Keep every chunk of one of ngspice's streams and pass on each simulated time in it."""
    pending = b""
    for chunk in iter(lambda: stream.read1(4096), b""):
        chunks.append(chunk)
        *lines, pending = re.split(rb"[\r\n]", pending + chunk)
        for line in lines:
            hit = REFERENCE.search(line)
            if hit:
                progress(float(hit.group(1)))


def streamed(command, folder, timeout, progress):
    """Run ngspice and hand each simulated time that it reports to progress; return its exit
    code, its output as text and whether it ran out of time."""
    proc = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    fired = []
    watchdog = threading.Timer(timeout, lambda: (fired.append(True), proc.kill()))
    output, errors = [], []
    readers = [threading.Thread(target=drain, args=(proc.stdout, output, progress)),
               threading.Thread(target=drain, args=(proc.stderr, errors, progress))]
    watchdog.start()
    for reader in readers:
        reader.start()
    try:
        for reader in readers:
            reader.join()
        returncode = proc.wait()
    finally:
        watchdog.cancel()

    # read it as text mode would, with every line end a newline
    text = b"".join(output + errors).decode(errors="replace")
    return returncode, text.replace("\r\n", "\n").replace("\r", "\n"), bool(fired)


def run(deck, folder, name="run", timeout=3600, progress=None):
    """Run one deck in batch mode; return its log text, raising on any abort or error. With
    progress, each simulated time that ngspice reports is passed to it as the run goes."""
    folder = Path(folder)
    write_spiceinit(folder)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = folder / f"{name}.log"
    command = ["ngspice", "-b", deck_path.name]
    if progress is None:
        try:
            proc = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired as exc:
            raise SpiceError(f"{name}: ngspice timed out after {timeout} s") from exc
        returncode, log = proc.returncode, proc.stdout + proc.stderr
    else:
        returncode, log, timed_out = streamed(command, folder, timeout, progress)
        if timed_out:
            log_path.write_text(log)
            raise SpiceError(f"{name}: ngspice timed out after {timeout} s")
    log_path.write_text(log)
    if returncode != 0:
        raise SpiceError(f"{name}: ngspice exited {returncode}, see {log_path}")
    for pattern in ABORT_PATTERNS:
        hit = re.search(pattern, log, re.IGNORECASE | re.MULTILINE)
        if hit:
            line = log[max(0, hit.start() - 80):hit.end() + 80].strip()
            raise SpiceError(f"{name}: ngspice reported a failure ({line!r}), see {log_path}")
    return log


def measures(log):
    """Read `.meas` results from a log; a failed measure is an error, never a number."""
    values = {}
    for line in log.splitlines():
        failed = re.match(r"\s*(\w+)\s*=?\s*failed", line, re.IGNORECASE) or "measure failed" in line.lower()
        if failed:
            raise SpiceError(f"measure failed: {line.strip()}")
        hit = re.match(r"^(\w+)\s+=\s+([-+0-9.eE]+)", line)
        if hit:
            values[hit.group(1).lower()] = float(hit.group(2))
    return values


def read_wrdata(path, names):
    """Read an ngspice wrdata file of several vectors on one time axis."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"no waveform file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise SpiceError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    time = data[:, 0]
    return time, {n: data[:, 2 * i + 1] for i, n in enumerate(names)}


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames: time and named vectors."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"no waveform file {path}")
    with path.open() as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as exc:
            raise SpiceError(f"{path}: unreadable waveform data ({exc})") from exc
    if len(names) < 2 or data.shape[1] != len(names) or data.shape[0] < 2:
        raise SpiceError(f"{path}: {data.shape[1]} columns under {len(names)} names")
    return data[:, 0], {name.lower(): data[:, i] for i, name in enumerate(names) if i}


def cell_netlists(names, folder="build/cells"):
    """The netlists of named leaf cells, as built by make, joined."""
    texts = []
    for name in names:
        path = Path(folder) / f"{name}.spice"
        if not path.exists():
            raise SpiceError(f"no netlist {path}: run make cells")
        texts.append(path.read_text())
    return "\n".join(texts)
