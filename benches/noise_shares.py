"""Shares of the output noise power by block, from the noise bench's integrated noise plot."""

import math
import os
import re
import sys
from pathlib import Path

RAW = "noise_total.raw"
TOTAL = "onoise_total"
TOLERANCE = 0.01

# every block but the core is grouped by its instance path, which survives extraction
BLOCKS = {"xdut.xamp.xbias.": "bias", "xdut.xamp.xstage2.": "stage2", "xdut.xamp.xpd.": "power_down",
          "xdut.xfb.": "divider"}
SOURCE = "rin"

# The extracted core is renumbered, so its devices are grouped by type instead. Its only
# resistors are the res_high_po degeneration of the mirror.
CORE = "xdut.xamp.xcore."
CORE_TYPES = {"pfet_01v8_lvt": "pair", "nfet_01v8_lvt": "mirror", "resistor": "mirror",
              "pfet_01v8": "tail_trim", "nfet_01v8": "tail_trim"}

GROUPS = ("bias", "pair", "mirror", "tail_trim", "stage2", "power_down", "divider", "source")

# ngspice writes each device's total and then its sources (.id, .1overf, .rd, ... for a MOSFET,
# _thermal and _1overf for a resistor). Only the totals are summed, since the sources add up to them.
MOS = re.compile(r"onoise_total\.(?P<device>m\.(?P<path>\S+)\.msky130_fd_pr__(?P<type>[a-z0-9_]+))"
                 r"(?:\.(?P<part>[a-z0-9]+))?")
RESISTOR = re.compile(r"onoise_total_(?P<device>r\S*?)(?:_(?P<part>thermal|1overf))?")


class NoiseError(Exception):
    pass


def read_raw(path):
    """Names and values of a one-point ASCII raw file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    if "Plotname: Integrated Noise" not in text or "\nValues:\n" not in text:
        raise NoiseError(f"{path} is not an ASCII raw file of the integrated noise")
    header, values = text.split("\nValues:\n", 1)
    count = re.search(r"No\. Variables: (\d+)", header)
    if not count:
        raise NoiseError(f"{path} gives no variable count")
    count = int(count.group(1))

    names = []
    for line in header.split("\nVariables:\n", 1)[-1].splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].isdigit():
            name = fields[1]
            names.append(name[2:-1] if name.startswith("v(") and name.endswith(")") else name)
    tokens = values.split()
    if len(names) != count or len(tokens) != count + 1:
        raise NoiseError(f"{path}: {count} variables declared, {len(names)} named, {len(tokens) - 1} values")
    if len(set(names)) != count:
        raise NoiseError(f"{path} names a variable twice")
    try:
        numbers = [float(token) for token in tokens[1:]]
    except ValueError:
        raise NoiseError(f"{path} holds a value that is not a number") from None
    if not all(math.isfinite(number) for number in numbers):
        raise NoiseError(f"{path} holds a value that is not finite")
    return dict(zip(names, numbers))


def place(name):
    """Group of one output contribution, its device and whether it is the device's total."""
    mos = MOS.fullmatch(name)
    resistor = None if mos else RESISTOR.fullmatch(name)
    match = mos or resistor
    if not match:
        raise NoiseError(f"{name} is not a contribution of a MOSFET or a resistor")
    device, part = match.group("device"), match.group("part")
    if mos:
        path = mos.group("path")
    else:
        path = device[2:] if device.startswith("r.") else None

    if path is None:
        if device != SOURCE:
            raise NoiseError(f"{name} cannot be placed in a group")
        return "source", device, part is None
    if path.startswith(CORE):
        kind = mos.group("type") if mos else "resistor"
        if kind not in CORE_TYPES:
            raise NoiseError(f"core device of unexpected type {kind}: {name}")
        return CORE_TYPES[kind], device, part is None
    for prefix, group in BLOCKS.items():
        if path.startswith(prefix):
            return group, device, part is None
    raise NoiseError(f"{name} cannot be placed in a group")


def shares(vectors):
    """Integrated output noise of each group in V rms, and the total."""
    total = vectors.get(TOTAL)
    if total is None or total <= 0:
        raise NoiseError(f"the plot has no positive {TOTAL}")

    power = dict.fromkeys(GROUPS, 0.0)
    found = dict.fromkeys(GROUPS, 0)
    devices, parts = set(), {}
    for name, value in vectors.items():
        # input-referred noise and the deck's own vectors are not output contributions
        if not name.startswith("onoise") or name == TOTAL:
            continue
        if value < 0:
            raise NoiseError(f"{name} is negative")
        group, device, is_total = place(name)
        if not is_total:
            parts[device] = name
            continue
        power[group] += value ** 2
        found[group] += 1
        devices.add(device)

    for device, name in parts.items():
        if device not in devices:
            raise NoiseError(f"{name} has no total for its device")
    for group in GROUPS:
        if not found[group]:
            raise NoiseError(f"no {group} contribution in the plot")
    error = sum(power.values()) / total ** 2 - 1
    if abs(error) > TOLERANCE:
        raise NoiseError(f"the groups sum to {100 * error:+.3g}% of the power of {TOTAL}, "
                         f"beyond {100 * TOLERANCE:g}%")
    return {group: math.sqrt(value) for group, value in power.items()}, total


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("noise_shares: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        groups, total = shares(read_raw(Path(folder) / RAW))
    except NoiseError as error:
        print(f"noise_shares: {error}", file=sys.stderr)
        return 1
    for group, value in groups.items():
        print(f"noise_{group}_uv_rms = {value * 1e6:.5g}")
        print(f"noise_{group}_pct = {100 * (value / total) ** 2:.4g}")
    error = sum(value ** 2 for value in groups.values()) / total ** 2 - 1
    print(f"noise_sum_error_pct = {100 * error:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
