import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LINE = ROOT / "circuits" / "tdc_line.sp"
OUTPUTS = [f"q{k}" for k in range(10)] + ["done"]


class TdcPortError(RuntimeError):
    pass


def ports(text=None):
    """Port names of the tdc_line subcircuit, in order."""
    text = LINE.read_text() if text is None else text
    match = re.search(r"^\.subckt\s+tdc_line\s+(.*?)(?=^[^+])", text, re.M | re.S | re.I)
    if not match:
        raise TdcPortError(f"no .subckt tdc_line in {LINE}")
    return [word for word in match.group(1).replace("+", " ").split() if "=" not in word]


def instance(name, vdd, vss, up, dn, clk_ctl, en, up_hold, prefix="", text=None):
    """SPICE lines of the TDC line and the net that carries up_hold to the logic.

    A line without an up_hold output has the PFD's up carried to the logic through a kit buffer
    instead, as the earlier analog top did.
    """
    names = ports(text)
    known = {"vdd": vdd, "vss": vss, "up": up, "dn": dn, "clk_ctl": clk_ctl, "en": en, "up_hold": up_hold}
    known.update({port: prefix + port for port in OUTPUTS})
    unknown = [port for port in names if port not in known]
    if unknown or names[:6] != ["vdd", "vss", "up", "dn", "clk_ctl", "en"]:
        raise TdcPortError(f"tdc_line ports {names} do not match the line this run was written for")
    lines = [f"{name} " + " ".join(known[port] for port in names) + " tdc_line"]
    if "up_hold" not in names:
        lines.append(f"{name}_up {up_hold} {up} {vdd} {vss} sg13g2_buf_1   $ up to the logic, line without up_hold")
    return lines
