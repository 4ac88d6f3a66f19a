"""Device breakdown of a held noise source.

A .noise run given a points-per-summary argument leaves one output density per
device in its spectrum plot (onoise_<letter>.<path>.<model>), beside one per
noise mechanism. Each device's density squared, integrated over the band of the
held source, is its part of the mean square; the parts add up to the total.
Devices are summed into groups by their place in the ota or the integrator:
schematic devices by their instance name, the extracted integ2's devices by the
nets that they connect.
"""
import re
from pathlib import Path

import numpy as np

import noise

# a device's total density; its mechanisms carry a suffix after the model name
DEVICE_TOTAL = re.compile(r"^onoise_[a-z]\.(?P<path>\S+?)\.(nsg13_lv_[np]mos|nr1|r1)$")
PLAIN_RESISTOR = re.compile(r"^onoise_r\.(?P<path>\S+)$")
MECHANISM = re.compile(r"_(thermal|1overf)$")
# the device parts must add up to the total within this
SUM_TOLERANCE = 0.02

# ota instances by group (cells/ota.spice)
OTA_GROUPS = {
    "pair": ["xpairp", "xpairn"],
    "loads": ["xloadp", "xloadn"],
    "compensation": ["xnullp", "xnulln", "xmillerp", "xmillern"],
    "output": ["xdrivep", "xdriven", "xcascodep", "xcascoden", "xsourcep", "xsourcen"],
    "cmfb": ["xsensep", "xsensen", "xrefreshp", "xrefreshn", "xcmdevice", "xtailcm", "xtaildiode"],
    "tail_bias": ["xtailfixed", "xbiasdiode", "xloadref", "xcmref", "xcascref", "xloaddiode", "xcmdiode",
                  "xcascdiode", "xcascres", "xsourcediode", "xsourcesink"],
}
OTA_PREFIXES = {"cmfb": ["xplate", "xfoot"]}

# extracted integ2: ota nets carry the xota_ prefix, its ports the integrator's names
O1 = {"o1p", "o1n"}
V2 = {"v2p", "v2n"}
CMFB_NETS = {"cmfb", "xota_footp", "xota_footn", "xota_platep", "xota_platen", "xota_tailgate"}
COMPENSATION_NETS = {"xota_zerop", "xota_zeron"}
MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "rsil", "cap_cmim"}


class BreakdownError(ValueError):
    pass


def read_raw(path):
    """Names and data (points x vectors) of a binary, real ngspice raw file."""
    path = Path(path)
    if not path.is_file():
        raise BreakdownError(f"noise summary {path} is missing")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise BreakdownError(f"noise summary {path} has no binary section")
    header = blob[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    for line in header:
        words = line.split("\t")
        if len(words) >= 4 and words[0] == "" and words[1].isdigit():
            if int(words[1]) != len(names):
                raise BreakdownError(f"noise summary {path}: vector {words[1]} out of order")
            names.append(words[2])
        elif ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BreakdownError(f"noise summary {path} has no vector or point count") from None
    if fields.get("Flags") != "real" or count != len(names) or count < 2:
        raise BreakdownError(f"noise summary {path}: flags {fields.get('Flags')}, "
                             f"{len(names)} of {count} vectors named")
    body = blob[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise BreakdownError(f"noise summary {path} holds {len(body)} bytes, not {8 * count * points}")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise BreakdownError(f"noise summary {path} has a non-finite value")
    return names, data


def device_path(name):
    """Instance path of a device's total density vector, or None for any other vector."""
    found = DEVICE_TOTAL.match(name)
    if found:
        return found.group("path")
    found = PLAIN_RESISTOR.match(name)
    if found and not MECHANISM.search(name):
        return found.group("path")
    return None


def device_parts(names, data, low=noise.BAND_LOW_HZ, high=noise.BAND_HIGH_HZ):
    """Mean square of each device over the band, and the total's, in V^2."""
    column = {name: index for index, name in enumerate(names)}
    if "frequency" not in column or "onoise_spectrum" not in column:
        raise BreakdownError("noise summary has no frequency or onoise_spectrum vector")
    frequency = data[:, column["frequency"]]
    total = noise.mean_square(frequency, data[:, column["onoise_spectrum"]], low, high)
    parts = {}
    for name, index in column.items():
        path = device_path(name)
        if path is not None:
            parts[path] = parts.get(path, 0.0) + noise.mean_square(frequency, data[:, index], low, high)
    if not parts or total <= 0:
        raise BreakdownError("noise summary holds no device densities")
    summed = sum(parts.values())
    if abs(summed / total - 1) > SUM_TOLERANCE:
        raise BreakdownError(f"device parts add up to {summed / total:.3f} of the total")
    return parts, total


def extracted_devices(netlist, cell="integ2"):
    """Model and nets of each device of the cell's subcircuit in a netlist file."""
    devices = {}
    inside = False
    lines = Path(netlist).read_text().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            model = next((word for word in words[1:] if word in MODELS), None)
            if model is not None:
                devices[words[0].lower()] = (model, [net.lower() for net in words[1:words.index(model)]])
    return devices


def extracted_group(model, nets):
    """Group of an extracted integ2 device from the nets that it connects."""
    touched = set(nets)
    if any(net.startswith("xdac_") for net in touched):
        return "dac"
    if any(net.startswith("xcmp_") for net in touched):
        return "comparator"
    if model == "cap_cmim":
        if touched & COMPENSATION_NETS:
            return "compensation"
        if touched & CMFB_NETS or any(net.startswith("xota_") for net in touched):
            return "cmfb"
        return "capacitors"
    if model in ("rppd", "rhigh", "rsil"):
        if touched & COMPENSATION_NETS:
            return "compensation"
        return "tail_bias" if any(net.startswith("xota_") for net in touched) else "switches"
    if len(nets) < 3:
        raise BreakdownError(f"extracted {model} with nets {nets}")
    drain, gate, source = nets[0], nets[1], nets[2]
    channel = {drain, source}
    if gate == "xota_loadgate" and channel & O1:
        return "loads"
    if gate in O1:
        return "output"
    if gate in ("xota_cascodegate", "xota_sourcegate") and channel & V2:
        return "output"
    if touched & CMFB_NETS:
        return "cmfb"
    if any(net.startswith("xota_") for net in touched):
        return "tail_bias"
    return "switches"


def schematic_group(path):
    """Group of a schematic device from its instance path, below its integrator."""
    parts = path.split(".")
    block = parts[1] if len(parts) > 1 else ""
    if block == "xota":
        leaf = parts[2] if len(parts) > 2 else ""
        for group, leaves in OTA_GROUPS.items():
            if leaf in leaves:
                return group
        for group, prefixes in OTA_PREFIXES.items():
            if any(leaf.startswith(prefix) for prefix in prefixes):
                return group
        raise BreakdownError(f"ota device {path} is in no group")
    if block == "xcap":
        return "capacitors"
    if block == "xdac":
        return "dac"
    if block == "xcmp":
        return "comparator"
    if block.startswith("rfloat"):
        return "wiring"
    return "switches"


def group_of(path, extracted):
    """Block and group of a device: integ1 or integ2 and its group there, the bias block, or the bench."""
    words = path.split(".")
    found = re.fullmatch(r"xint([12])", words[0])
    if not found:
        return ("bias", "block") if words[0] == "xbias" else ("bench", "sources")
    block = f"integ{found.group(1)}"
    if len(words) == 2 and words[1] in extracted:
        return block, extracted_group(*extracted[words[1]])
    if len(words) == 2 and re.fullmatch(r"x\d+", words[1]):
        raise BreakdownError(f"extracted device {path} is not in the netlist")
    return block, schematic_group(path)


def groups(parts, total, extracted=None):
    """Share of the total, in percent, of each (block, group), largest first."""
    shares = {}
    for path, value in parts.items():
        key = group_of(path, extracted or {})
        shares[key] = shares.get(key, 0.0) + 100 * value / total
    return dict(sorted(shares.items(), key=lambda item: -item[1]))
