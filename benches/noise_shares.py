"""Shares of the divider and the core's devices in the output noise, from the noise bench's
integrated noise plot.

The divider is every res_high_po unit of romad_fb. The extracted core renumbers its devices, so they are grouped by device type, which extraction
keeps: the pair is the core's only pfet_01v8_lvt, the mirror its nfet_01v8_lvt with the
res_high_po degeneration, and the rest (pfet_01v8 tail and trim units, nfet_01v8 switches) is
printed as one share (tail_trim).
"""

import math
import os
import re
import sys
from pathlib import Path

RAW = "noise_total.raw"
CORE = "xdut.xamp.xcore."
DIVIDER = "xdut.xfb."
MOS = re.compile(r"onoise_total\.m\.(?P<path>\S+)\.msky130_fd_pr__(?P<type>[a-z0-9_]+)")
RESISTOR = re.compile(r"onoise_total_r\.(?P<path>\S+)\.(rbody|rhead)")
GROUPS = {"pfet_01v8_lvt": "pair", "nfet_01v8_lvt": "mirror", "resistor": "mirror",
          "pfet_01v8": "tail_trim", "nfet_01v8": "tail_trim"}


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
    try:
        numbers = [float(token) for token in tokens[1:]]
    except ValueError:
        raise NoiseError(f"{path} holds a value that is not a number") from None
    if not all(math.isfinite(number) for number in numbers):
        raise NoiseError(f"{path} holds a value that is not finite")
    return dict(zip(names, numbers))


def shares(vectors):
    """Integrated output noise of the divider and each group of core devices, in V rms, and the total."""
    if "onoise_total" not in vectors or vectors["onoise_total"] <= 0:
        raise NoiseError("the plot has no positive onoise_total")
    power = {"divider": 0.0, "pair": 0.0, "mirror": 0.0, "tail_trim": 0.0}
    found = dict.fromkeys(power, 0)
    for name, value in vectors.items():
        mos, resistor = MOS.fullmatch(name), RESISTOR.fullmatch(name)
        if resistor and resistor.group("path").startswith(DIVIDER):
            power["divider"] += value ** 2
            found["divider"] += 1
            continue
        match = mos or resistor
        if not match or not match.group("path").startswith(CORE):
            continue
        kind = mos.group("type") if mos else "resistor"
        if kind not in GROUPS:
            raise NoiseError(f"core device of unexpected type {kind}: {name}")
        group = GROUPS[kind]
        power[group] += value ** 2
        found[group] += 1
    for group in ("divider", "pair", "mirror"):
        if not found[group]:
            raise NoiseError(f"no {group} device in the plot")
    return {group: math.sqrt(value) for group, value in power.items()}, vectors["onoise_total"]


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
    return 0


if __name__ == "__main__":
    sys.exit(main())
