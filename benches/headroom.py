#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CELLS = ("xota", "xbias")
SWITCHES = ("xm_sw", "xm_rst", "xm_str", "xm_tinv")  # triode or off by design
POINTS = {"mid swing": "devices_mid.txt", "top of the swing": "devices_top.txt", "bottom of the swing": "devices_bottom.txt"}


class TableError(RuntimeError):
    pass


def read_table(text):
    """{device: (vds, vdsat)} from the table that 'show m : vds vdsat' writes with altshow set."""
    devices, name = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        header = re.fullmatch(r"(m\.\S+):", line)
        field = re.fullmatch(r"\s+(vds|vdsat)\s+(\S+)", line)
        if header:
            name = header[1].lower()
            if name in devices:
                raise TableError(f"line {number}: {name} appears twice")
            devices[name] = {}
        elif name and field:
            try:
                devices[name][field[1]] = float(field[2])
            except ValueError:
                raise TableError(f"line {number}: {field[2]} is no number") from None
        elif not (name and re.fullmatch(r"\s+model\s+=\s+\S+", line)):
            raise TableError(f"line {number} unread: {line.strip()}")
    if not devices:
        raise TableError("no device in the table")
    for name, values in devices.items():
        if set(values) != {"vds", "vdsat"} or not all(map(math.isfinite, values.values())):
            raise TableError(f"{name} lacks a finite vds or vdsat")
    return {name: (values["vds"], values["vdsat"]) for name, values in devices.items()}


def instance(device):
    """m.xota.xm_tail.msky130_fd_pr__nfet_01v8 is the instance xota.xm_tail."""
    return ".".join(device.split(".")[1:-1])


def saturated(devices):
    """The devices of the two cells that are meant to be saturated."""
    kept = {}
    for device, values in devices.items():
        path = instance(device).split(".")
        if path[0] in CELLS and len(path) > 1 and not path[-1].startswith(SWITCHES):
            kept[instance(device)] = values
    if not kept:
        raise TableError("no saturated device of " + " or ".join(CELLS) + " in the table")
    return kept


def headroom(vds, vdsat, temp_c):
    """|Vds| above the larger of |Vdsat| and 4kT/q, in volts."""
    thermal = 4 * BOLTZMANN * (temp_c + 273.15) / CHARGE
    return abs(vds) - max(abs(vdsat), thermal)


def least(devices, temp_c):
    """The smallest headroom in mV and the device that has it."""
    room = {name: headroom(vds, vdsat, temp_c) for name, (vds, vdsat) in saturated(devices).items()}
    name = min(room, key=room.get)
    return room[name] * 1e3, name


def main(least_mv=None):
    folder, temp = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_TEMP")
    if not folder or not temp:
        raise TableError("SIGNOFF_DIR and SIGNOFF_TEMP must be set")
    found = {}
    for point, file in POINTS.items():
        path = Path(folder) / file
        if not path.is_file():
            raise TableError(f"no device table {path}")
        try:
            found[point] = least(read_table(path.read_text()), float(temp))
        except TableError as error:
            raise TableError(f"{path}: {error}") from None

    middle, device = found["mid swing"]
    swing = min(found, key=lambda point: found[point][0])
    print(f"headroom_mv = {middle:.1f}")
    print(f"headroom_device: {device}")
    print(f"headroom_swing_mv = {found[swing][0]:.1f}")
    print(f"headroom_swing_device: {found[swing][1]} at the {swing}")
    if least_mv is not None:
        verdict = "PASS" if middle >= least_mv else "FAIL"
        print(f"{verdict}: headroom {middle:.1f} mV at mid swing against {least_mv:g} mV")


if __name__ == "__main__":
    try:
        main(float(sys.argv[sys.argv.index("--min") + 1]) if "--min" in sys.argv else None)
    except (TableError, ValueError, OSError) as error:
        print(f"headroom failed: {error}", file=sys.stderr)
        sys.exit(1)
