"""ngspice runs at the corner that signoff hands to a command bench."""

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

SIGVT = 15e-3   # threshold sigma of a single-fin device, volts

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE_LINE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})(?:\s|$)")
FATAL_LOG = [
    re.compile(p, re.IGNORECASE) for p in (
        r"^\s*error",
        r"simulation\(s\) aborted",
        r"timestep too small",
        r"run simulation\(s\) aborted",
        r"no such vector",
        r"unknown subckt",
        r"could not find",
        r"fatal",
    )
]


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    rscale: float
    cscale: float
    wscale: float
    rref_err: float


@dataclass
class Run:
    name: str
    log: str
    measures: dict = field(default_factory=dict)
    raw: Path | None = None

    def measure(self, key):
        if key not in self.measures:
            raise SimulationError(f"{self.name}: no value for {key} in the log")
        return self.measures[key]


def _env(key):
    value = os.environ.get(key)
    if value in (None, ""):
        raise SimulationError(f"{key} is not set: run this bench through signoff sim or signoff run")
    return value


def corner():
    return Corner(
        name=_env("SIGNOFF_CORNER"),
        vdd=float(_env("SIGNOFF_VDD")),
        temp=float(_env("SIGNOFF_TEMP")),
        rscale=float(_env("SIGNOFF_RSCALE")),
        cscale=float(_env("SIGNOFF_CSCALE")),
        wscale=float(_env("SIGNOFF_WSCALE")),
        rref_err=float(_env("SIGNOFF_RREF_ERR")),
    )


def workdir():
    path = Path(_env("SIGNOFF_DIR"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def osdi_path():
    path = Path(_env("PDK_ROOT")) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not path.is_file():
        raise SimulationError(f"no BSIM-CMG model at {path}")
    return path


def deck_head(title, extra_includes=(), netlist=None, klu=True):
    """Title, corner header, cells and the mismatch sigma, in that order.

    NETLIST replaces signoff's cell list only for bring-up runs with bench models. KLU takes
    about 7.5 % off a transient deck with the same time points, but breaks .noise, so a
    noise deck passes klu=False.
    """
    lines = [f"* {title}",
             f".include {_env('SIGNOFF_HEADER')}",
             f".include {netlist or _env('SIGNOFF_NETLIST')}",
             f".param sigvt={SIGVT}",
             # the kit cells' extracted netlists leave capacitor-only nodes that stall the operating
             # point, and at the default abstol their tiny currents cost ten Newton steps a time point
             ".option rshunt=1e9 abstol=1e-9"]
    if klu:
        lines.append(".option klu")
    for path in extra_includes:
        lines.append(f".include {Path(path).resolve()}")
    return "\n".join(lines) + "\n"


def parse_measures(text):
    values = {}
    for line in text.splitlines():
        match = MEASURE_LINE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def check_log(name, text, returncode):
    if returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {returncode}")
    for line in text.splitlines():
        for pattern in FATAL_LOG:
            if pattern.search(line):
                raise SimulationError(f"{name}: {line.strip()}")


def run(name, deck, directory=None, raw=True):
    """Write DECK as NAME.cir and run it in batch mode, one thread."""
    directory = Path(directory) if directory else workdir()
    directory.mkdir(parents=True, exist_ok=True)
    (directory / ".spiceinit").write_text(
        f"osdi {osdi_path()}\nset num_threads=1\nset filetype=binary\n")
    deck_path = directory / f"{name}.cir"
    log_path = directory / f"{name}.log"
    raw_path = directory / f"{name}.raw"
    if raw_path.exists():
        raw_path.unlink()
    deck_path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=directory,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log_path.write_text(result.stdout)
    check_log(name, result.stdout, result.returncode)
    if raw and not raw_path.is_file():
        raise SimulationError(f"{name}: no waveform file {raw_path.name} was written")
    return Run(name, result.stdout, parse_measures(result.stdout), raw_path if raw else None)


def read_raw(path):
    """Vectors of an ngspice binary raw file, by lower-case name; one plot only."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no raw file {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path.name}: not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_vars = False
    for line in header:
        if in_vars:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_vars = False
        if line.startswith("Variables:"):
            in_vars = True
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    try:
        nvars = int(fields["no. variables"])
        npoints = int(fields["no. points"])
    except (KeyError, ValueError) as exc:
        raise SimulationError(f"{path.name}: header lacks variable or point count") from exc
    if len(names) != nvars:
        raise SimulationError(f"{path.name}: {len(names)} names for {nvars} variables")
    complex_data = "complex" in fields.get("flags", "").lower()
    dtype = np.complex128 if complex_data else np.float64
    body = data[marker + len(b"Binary:\n"):]
    expected = nvars * npoints * np.dtype(dtype).itemsize
    if len(body) < expected:
        raise SimulationError(f"{path.name}: {len(body)} bytes of data, {expected} expected")
    values = np.frombuffer(body[:expected], dtype=dtype).reshape(npoints, nvars)
    vectors = {name: values[:, i].copy() for i, name in enumerate(names)}
    if not complex_data:
        return vectors
    vectors[names[0]] = vectors[names[0]].real
    return vectors
