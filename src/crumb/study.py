"""Compression study of the driver"""

import argparse
import re
import sys
from pathlib import Path

from crumb import simrun

# way 2 shortens RREF to this fraction of its length, which raises the replica current by about a quarter
WAY2_RREF_SCALE = 13.4 / 16.5
COLUMNS = ("gain_ss_db", "op1db_dbm", "iq_ma", "pae_pct", "stress_ratio", "worst_vds_v", "worst")


def way2_netlist(text):
    """Way 2: the dropping resistor bypassed and the replica current raised, so the stage sits high in class AB."""
    text, shorted = re.subn(r"^XRDROP VDD VS VSS rppd .*$", "RBYPASS VDD VS 1m", text, flags=re.M)

    def shorten(match):
        return f"{match.group(1)} l={float(match.group(2)) * 1e6 * WAY2_RREF_SCALE:.4g}e-6"

    text, raised = re.subn(r"^(XRREF VDD VB1 VSS rppd w=\S+) l=(\S+)", shorten, text, flags=re.M)
    if shorted != 1 or raised != 1:
        raise ValueError("driver netlist has no single XRDROP and XRREF line to change")
    return text


def near_threshold_netlist(text, stack):
    """R1 case: M1 held at 0.5 V, no dropping resistor, and the given stack subcircuit in place of the driver's."""
    text, shorted = re.subn(r"^XRDROP VDD VS VSS rppd .*$", "RBYPASS VDD VS 1m", text, flags=re.M)
    text, fixed = re.subn(r"^XRREF VDD VB1 VSS rppd .*$", "VBIAS VB1 VSS 0.5", text, flags=re.M)
    text, replicas = re.subn(r"^XMR\d VB1 VB1 VSS VSS .*\n", "", text, flags=re.M)
    start = text.find("* driver_stack:")
    if shorted != 1 or fixed != 1 or replicas != 2 or start < 0 or ".subckt driver_stack " not in stack:
        raise ValueError("driver netlist or stack netlist not as expected for the R1 case")
    return text[:start] + stack


def write_way2(root):
    root = Path(root)
    folder = root / "build" / "study" / "way2"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = way2_netlist((root / "build" / "driver" / "driver.spice").read_text())
    (folder / "driver.spice").write_text(netlist)
    config = (root / "signoff" / "driver.toml").read_text()
    config, moved = re.subn(r'^schematic = "build/driver/driver.spice"$', 'schematic = "build/study/way2/driver.spice"',
                            config, flags=re.M)
    if moved != 1:
        raise ValueError("signoff/driver.toml has no single schematic line naming build/driver/driver.spice")
    config = re.sub(r"\n\[\[fault\]\].*", "\n", config, flags=re.S)
    config = 'name = "way2"\n' + config
    (folder / "way2.toml").write_text(config)
    return folder / "way2.toml"


def figures(config, root, corner=None, vdd=None):
    print(f"signoff sim {config} op and pout", file=sys.stderr)
    result = {}
    for bench in ("op", "pout"):
        extra = {"corner": corner} if corner else {}
        folder = simrun.run(str(config), bench, root=root, missed_ok=True, **extra)
        corners = (corner,) if corner else simrun.CORNERS
        found = simrun.read(folder, corners=corners)
        for name, values in found.items():
            result.setdefault(name, {}).update({f"{bench}.{key}": value for key, value in values.items()})
            if bench == "pout":
                result[name]["worst"] = worst_pair(folder / name / "post.log")

    # keep a figure under its plain name only where one bench prints it, such as iq_ma but not gb_max_v
    for values in result.values():
        names = [key.split(".", 1)[1] for key in values if "." in key]
        for key in list(values):
            if "." in key and names.count(key.split(".", 1)[1]) == 1:
                values[key.split(".", 1)[1]] = values[key]
    return result


def worst_pair(path):
    """Device and pair that set the stress figure, from the post script's note."""
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^# stress_ratio from (\S+) v(\w\w) ", line)
        if match:
            device = match.group(1).split(".")[-1].upper()
            position = re.match(r"XM(\d)_", device)
            return f"M{position.group(1)} {match.group(2).upper()}" if position else f"{device} {match.group(2).upper()}"
    raise simrun.SimError(f"{path}: no stress_ratio note")


def table(title, found):
    lines = [title, "", "========= ========= ========= ======== ========= ======= ======== ==========",
             "corner    gain (dB) OP1dB     Iq (mA)  PAE (%)   stress  worst V  pair",
             "========= ========= ========= ======== ========= ======= ======== =========="]
    for corner in found:
        gain, op1db, iq, pae, stress, vds, worst = (simrun.figure(found, corner, name) for name in COLUMNS)
        lines.append(f"{corner:<9} {gain:<9.2f} {op1db:<9.2f} {iq:<8.2f} {pae:<9.1f} {stress:<7.3f} {vds:<8.3f} {worst}")
    lines.append(lines[2])
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m crumb.study", description="compression study of both ways")
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    try:
        way2 = write_way2(args.root).relative_to(Path(args.root))
        print(table("way 1, dropping resistor (signoff/driver.toml)", figures("signoff/driver.toml", args.root)))
        print()
        print(table("way 2, no dropping resistor, bias raised (build/study/way2/way2.toml)", figures(way2, args.root)))
    except (simrun.SimError, ValueError, OSError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
