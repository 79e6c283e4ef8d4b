"""Input-referred noise of the noise bench, split by block."""

import math
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^\s*(\S.*?)\s*=\s*([-+0-9.eE]+)\s*$")

# instance path prefix -> share name, first match wins. The extracted core's devices are
# renumbered, so after extraction the core is one share.
GROUPS = [
    ("xcore.xtp.xs.xrf", "rf"),
    ("xcore.xtp.xr.xrf", "rf"),
    ("xcore.xtp.xs.xms", "sinks"),
    ("xcore.xtp.xr.xms", "sinks"),
    ("xcore.xtp.xs.xrs", "sinks"),
    ("xcore.xtp.xr.xrs", "sinks"),
    ("xcore.xtp.xs.xmt", "steered"),
    ("xcore.xtp.xr.xmt", "steered"),
    ("xcore.xtp.xmtail", "steered"),
    ("xcore.xtp.xs.xq1", "q1"),
    ("xcore.xtp.xr.xq1", "q1"),
    ("xcore.xtp.", "tia_other"),
    ("xcore.xpa.", "postamp"),
    ("xcore.", "core"),
    ("xol.", "ocl"),
    ("xbias.", "bias"),
    ("rpd", "photodiode"),
]
SHARES = sorted({name for _, name in GROUPS}) + ["other"]


class NoiseError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no noise summary at {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise NoiseError(f"{path}:{number}: cannot read '{line.strip()}'")
        values[match.group(1)] = float(match.group(2))
    for key in ("onoise_total", "zt_ohm"):
        if key not in values:
            raise NoiseError(f"{path}: no {key}")
    if values["zt_ohm"] <= 0:
        raise NoiseError(f"{path}: zt_ohm must be positive")
    return values


def device_totals(values):
    """Each device's integrated output noise; its per-source entries extend its name with '_'."""
    prefix = "onoise_total_"
    names = [key[len(prefix):] for key in values if key.startswith(prefix)]
    devices = {}
    for name in names:
        if any(other != name and name.startswith(other + "_") for other in names):
            continue
        devices[name] = values[prefix + name]
    return devices


def group_of(device):
    path = device.split(".", 1)[1] if "." in device else device
    for prefix, name in GROUPS:
        if path.startswith(prefix):
            return name
    return "other"


def shares(values):
    """Input-referred rms current of each group, in uA, and the total."""
    power = dict.fromkeys(SHARES, 0.0)
    for device, volts in device_totals(values).items():
        power[group_of(device)] += volts ** 2
    total = values["onoise_total"]
    summed = math.sqrt(sum(power.values()))
    if total <= 0 or abs(summed - total) > 0.01 * total:
        raise NoiseError(f"device noise sums to {summed:.4g} V, total says {total:.4g} V")
    scale = 1e6 / values["zt_ohm"]
    result = {f"irn_{name}_ua": math.sqrt(p) * scale for name, p in power.items()}
    result["irn_sum_ua"] = summed * scale
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure.noise: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        result = shares(read(Path(folder) / "noise.txt"))
    except NoiseError as error:
        print(f"measure.noise: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
