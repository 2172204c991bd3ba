# ============================================================================
# spice.py           ngspice runs for the channel benches
# ============================================================================
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
OSDI = PDK / "libs.tech" / "ngspice" / "osdi"

# Rppd and cap_cmim corners follow the process corner, as in the locked corners
CORNER_LIBS = {
    "tt": ("mos_tt", "res_typ", "cap_typ"),
    "ss": ("mos_ss", "res_wcs", "cap_wcs"),
    "ff": ("mos_ff", "res_bcs", "cap_bcs"),
    "sf": ("mos_sf", "res_typ", "cap_typ"),
    "fs": ("mos_fs", "res_typ", "cap_typ"),
}

# Errors that ngspice reports without a non-zero exit. Gmin stepping may fail
# on the way to an operating point; source stepping failing is the last
# resort before ngspice silently falls back to a transient operating point.
# A singular matrix met during the stepping is only a warning on the way.
FATAL = re.compile(r"(^|\n)\s*(Error|ERROR)\b|Timestep too small|"
                   r"simulation\(s\) aborted|doAnalyses: |Measurement failed|no such vector|"
                   r"source stepping failed|Transient op started|solution failed|"
                   r"Unable to open input file|mismatched XSPICE", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def kit_header(process="tt", res=None, cap=None, temp=27, vdd=1.2, seed=None):
    """Kit corner libraries; with a seed, their mismatch sections and the
    seed that repeats the draw (it must be in the netlist, not in .control)."""
    mos, res_default, cap_default = CORNER_LIBS[process]
    res = "res_" + res if res else res_default
    cap = "cap_" + cap if cap else cap_default
    suffix = "_mismatch" if seed is not None else ""
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib {mos}{suffix}",
        f".lib {MODELS}/cornerRES.lib {res}{suffix}",
        f".lib {MODELS}/cornerCAP.lib {cap}{suffix}",
    ]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set noaskquit"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi {OSDI / name}")
    (pathlib.Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def circuit(*names, extracted=None):
    """Include lines for blocks under circuits/, in the order given, or from
    a folder of extracted netlists where it holds the block. A drawn block's
    extracted netlist holds its subcircuits, flattened."""
    lines = []
    for name in names:
        path = ROOT / "circuits" / f"{name}.spice"
        if extracted and (pathlib.Path(extracted) / f"{name}.spice").is_file():
            path = (pathlib.Path(extracted) / f"{name}.spice").resolve()
        lines.append(f".include {path}\n")
    return "".join(lines)


def run(deck, folder, name, allow=()):
    """Run one deck in folder; return the log. Any ngspice error raises."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}, see {folder / name}.log")
    for match in FATAL.finditer(log):
        text = log[max(0, match.start() - 80):match.end() + 80]
        if not any(a in text for a in allow):
            raise SimulationError(f"{name}: {text.strip()!r} in {folder / name}.log")
    return log


def values(log):
    """name = number lines of a log, as floats; the last one of a name wins."""
    out = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        out[match.group(1)] = float(match.group(2))
    return out


def unit_probe(params="", trip="xtrip", unit="xunit"):
    """A unit transconductor's trip point (node m, from a self-connected copy)
    and its gm by +-1 mV around it, with the outputs o1 and o2 held there."""
    return f"""* trip point from a self-connected copy, each inverter in to out
{trip} m mb m mb vf vss dg_gm{params}

* gm by +-1 mV around the trip point, outputs held there
ea a 0 m 0 1
va ain a 1m
eb b 0 m 0 1
vb b bin 1m
eo1 o1 0 m 0 1
eo2 o2 0 m 0 1
{unit} ain bin o1 o2 vf vss dg_gm{params}
"""
