import math
import re
from dataclasses import dataclass
from pathlib import Path

from quill_sizer import corners as corner_files
from quill_sizer import ngspice

RESISTOR_WIDTH = 0.35
RESISTOR_LENGTHS = (10.0, 100.0)
CAPACITOR_SIDES = (10.0, 30.0)
PROBE_VOLTS = 0.3
PROBE_HERTZ = 1e6


class PassiveError(Exception):
    pass


@dataclass(frozen=True)
class Passives:
    """res_xhigh_po of the drawn width as a fixed part and a part per um of length, and
    cap_mim_m3_1 as a capacitance per um2 of the side grown by a fixed amount."""
    corner: str
    ohms_fixed: float
    ohms_per_um: float
    farads_per_um2: float
    side_growth: float

    def resistor(self, length):
        return self.ohms_fixed + self.ohms_per_um * length

    def resistor_length(self, ohms):
        return (ohms - self.ohms_fixed) / self.ohms_per_um

    def capacitor(self, side, count=1):
        return count * self.farads_per_um2 * (side + self.side_growth) ** 2

    def capacitor_side(self, farads, count=1):
        return math.sqrt(farads / count / self.farads_per_um2) - self.side_growth


def deck(corner):
    lines = [f"* passives at {corner.name}", ".include header.sp", "vr top 0 dc 0 ac 1"]
    for index, length in enumerate(RESISTOR_LENGTHS):
        lines.append(f"vr{index} top r{index} 0")
        lines.append(f"xr{index} r{index} 0 0 sky130_fd_pr__res_xhigh_po w={RESISTOR_WIDTH:g} l={length:g}")
    for index, side in enumerate(CAPACITOR_SIDES):
        lines.append(f"vc{index} top c{index} 0")
        lines.append(f"xc{index} c{index} 0 sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}")
    lines += [".control", f"alter vr dc = {PROBE_VOLTS:g}", "op"]
    lines += [f"print i(vr{index})" for index in range(len(RESISTOR_LENGTHS))]
    lines += [f"ac lin 1 {PROBE_HERTZ:g} {PROBE_HERTZ:g}"]
    lines += [f"print imag(i(vc{index}))" for index in range(len(CAPACITOR_SIDES))]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _value(log, expression):
    match = re.search(rf"^{re.escape(expression)} = (\S+)", log, re.MULTILINE)
    if not match:
        raise PassiveError(f"the passives run prints no {expression}")
    try:
        return float(match.group(1).rstrip(","))
    except ValueError:
        raise PassiveError(f"the passives run prints '{match.group(1)}' for {expression}") from None


def measure(corner, pdk, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(corner_files.header(corner, pdk))
    log = ngspice.run(deck(corner), folder, "passives.sp")

    ohms = [PROBE_VOLTS / abs(_value(log, f"i(vr{index})")) for index in range(len(RESISTOR_LENGTHS))]
    (short, long_), (first, second) = RESISTOR_LENGTHS, ohms
    per_um = (second - first) / (long_ - short)
    fixed = first - per_um * short

    roots = [math.sqrt(abs(_value(log, f"imag(i(vc{index}))")) / (2 * math.pi * PROBE_HERTZ))
             for index in range(len(CAPACITOR_SIDES))]
    (small, large), (low, high) = CAPACITOR_SIDES, roots
    slope = (high - low) / (large - small)
    growth = low / slope - small
    if per_um <= 0 or slope <= 0:
        raise PassiveError(f"{corner.name}: the passives run gives no positive resistance or capacitance")
    return Passives(corner.name, fixed, per_um, slope ** 2, growth)
