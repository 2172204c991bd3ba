# ============================================================================
# params.py          block parameters of one corner, read and written
# ============================================================================
import math
import re
from pathlib import Path

# Every block parameter, per side of the differential half circuit
REQUIRED = {
    # unit transconductor: y21 = gm/(1 + s/wc) - s cgd, y11 = s cin,
    # y12 = -s cgd, y22 = go + s cout; i = a1 v + a3 v^3 differential, at
    # the input with the output held and at the output with the input held
    "unit_gm": "S", "unit_wc": "rad/s", "unit_go": "S", "unit_cin": "F",
    "unit_cout": "F", "unit_cgd": "F", "unit_a3": "A/V3", "unit_a3out": "A/V3",
    "unit_noise": "A2/Hz",
    # the same as drawn in BQ2, where the extraction gives the wiring
    "drawn_gm": "S", "drawn_wc": "rad/s", "drawn_go": "S", "drawn_cin": "F",
    "drawn_cout": "F", "drawn_cgd": "F",
    # common-mode cell at its node, schematic and drawn
    "cm_g": "S", "cm_c": "F", "cm_a3": "A/V3", "cm_noise": "A2/Hz",
    "drawncm_g": "S", "drawncm_c": "F",
    # TIA: inverter two-port with RF and its bridging capacitance
    "tia_rf": "ohm", "tia_gm": "S", "tia_wc": "rad/s", "tia_go": "S",
    "tia_cgs": "F", "tia_cdb": "F", "tia_cf": "F", "tia_k3": "1/V2",
    "tia_noise": "A2/Hz",
    # injector at the input, rppd in series with its array
    "inj_r": "ohm", "inj_c": "F",
    # mixer model, GX and G1 (rppd) with their own capacitance
    "mix_r": "ohm", "mix_c": "F", "gx_r": "ohm", "gx_c": "F",
    "g1_r": "ohm", "g1_c": "F",
    # trim arrays at the code
    "arr_bq2_v1": "F", "arr_bq2_v2": "F", "arr_bq1_v1": "F", "arr_bq1_v2": "F",
    "arr_rpole": "F",
    # wire loads of the schematic blocks, and the drawn BQ2's to ground
    "wire_bq1_v1": "F",
    "wire_bq1_v2": "F", "wire_rpole": "F",
    "pex_t": "F", "pex_x": "F", "pex_v1": "F", "pex_v2": "F",
    # the bench's load, and the temperature
    "load_c": "F", "temp_c": "C",
}

# couplings of the drawn BQ2 between two of its nodes, signed by the sides
# that they join: pex_<node>_<node>
BRIDGE = re.compile(r"^pex_(t|x|v1|v2)_(t|x|v1|v2)$")
LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


def read(path):
    """Parameters from a file of name = value lines. A missing, repeated,
    unknown or unparsed entry fails."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0]
        if not text.strip():
            continue
        match = LINE.match(text)
        if not match:
            raise ValueError(f"{path}:{number}: cannot parse '{line.strip()}'")
        name, field = match.groups()
        if name not in REQUIRED and not BRIDGE.match(name):
            raise ValueError(f"{path}:{number}: unknown parameter {name}")
        if name in values:
            raise ValueError(f"{path}:{number}: {name} given twice")
        try:
            value = float(field)
        except ValueError:
            raise ValueError(f"{path}:{number}: {name} is not a number ({field})") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {name} is not finite")
        values[name] = value
    missing = sorted(set(REQUIRED) - set(values))
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return values


def write(path, values):
    lines = []
    for name in sorted(values):
        unit = REQUIRED.get(name, "F")
        lines.append(f"{name:<14} = {values[name]:.9g}    # {unit}")
    Path(path).write_text("\n".join(lines) + "\n")
