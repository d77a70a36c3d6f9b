"""crumb command line"""

import argparse
import sys
import tempfile
from pathlib import Path

import klayout.db as kdb

from crumb import antenna, ratios, rppd, units
from crumb import tech as kit
from crumb.layout import capcol, driver, inspect, ladder, matched, mirror, pair, parts, ring, ringcheck
from crumb.layout.common import write_atomic
from crumb.layout.stack import CONTACTED, MERGED, ParamError, StackParams, check_params, draw_stack, netlist

EXIT_REFUSED = 2
PENDING = Path("signoff/pending")

# commands of the plan that are not built yet, with their row in signoff/pending
NOT_BUILT = {
    ("signoff",): ("sign-off with datasheet", "crumb:datasheet"),
    ("linmodel",): ("power-series linearity model", "crumb:linmodel"),
    ("block", "driver", "--datasheet"): ("CACE datasheet", "crumb:datasheet"),
}


class Refused(Exception):
    pass


class Parser(argparse.ArgumentParser):
    """Argument parser whose errors are one line and exit 2."""

    def error(self, message):
        raise Refused(message)


def output_path(text, suffix=".gds"):
    path = Path(text)
    if path.suffix != suffix:
        raise Refused(f"-o: output must end in {suffix}, got {text}")
    if path.is_dir():
        raise Refused(f"-o: {path} is a folder")
    existing = next(parent for parent in path.parents if parent.exists())
    if not existing.is_dir():
        raise Refused(f"-o: {existing} is not a folder")
    return path


def make_folder(path):
    """Create the output's folder once nothing is left to refuse."""
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise Refused(f"-o: cannot create folder {path.parent} ({error.strerror})") from None


def write_gds(layout, path):
    """Write a layout without the GDS time stamps, so that the same drawing gives the same file."""
    options = kdb.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)


def write_output(out, writer):
    """Write one output through a temporary file; an error names the output, never the temporary file."""
    try:
        write_atomic(out, writer)
    except OSError as error:
        raise Refused(f"-o: cannot write {out} ({error.strerror or error})") from None


def write_cell(out, layout, spice):
    """Write the layout and its netlist beside it."""
    make_folder(out)
    spice_path = out.with_suffix(".spice")
    write_output(out, lambda path: write_gds(layout, path))
    write_output(spice_path, lambda path: Path(path).write_text(spice))
    return spice_path


def kit_count(tech, name):
    """A plain count from the kit's technology file; tech.rule would read it as metres."""
    try:
        return int(str(tech.rules[name]))
    except (KeyError, ValueError):
        raise kit.KitError(f"rule {name} missing from the kit's technology file or not a count") from None


def check_stack_maxima(params, tech):
    """Refuse a stack past the kit's largest device, which would take minutes or overflow the layout."""
    max_w = tech.rule("nmos_maxW")
    max_l = tech.rule("nmos_maxL")
    max_fingers = kit_count(tech, "nmos_maxNG")
    if params.w > max_w + 1e-9:
        raise Refused(f"--w: finger width {params.w:g} um is over the kit's maximum {max_w:g} um")
    if params.l > max_l + 1e-9:
        raise Refused(f"--l: gate length {params.l:g} um is over the kit's maximum {max_l:g} um")
    if params.fingers > max_fingers:
        raise Refused(f"--fingers: must be at most {max_fingers} (the kit's nmos_maxNG), got {params.fingers}")


def run_stack(args):
    style = MERGED if args.merged else CONTACTED
    try:
        params = StackParams(
            n=args.n,
            w=units.length(args.w, "--w"),
            fingers=args.fingers,
            style=style,
            l=units.length(args.l, "--l"),
            tap=not args.no_tap,
            strap=None if args.strap is None else units.length(args.strap, "--strap"),
            shield=args.shield,
        )
    except ParamError as error:
        raise Refused(str(error)) from None
    out = output_path(args.output)
    tech = kit.load()
    try:
        check_params(params, tech)
    except ParamError as error:
        raise Refused(str(error)) from None
    check_stack_maxima(params, tech)

    cell_name = out.stem
    layout, _, _ = draw_stack(params, tech, cell_name)

    # check the drawn cell before anything is written
    with tempfile.TemporaryDirectory(prefix="crumb-") as folder:
        staging = Path(folder) / out.name
        layout.write(str(staging))
        bare = inspect.uncontacted_terminals(staging, tech)
    if bare:
        raise Refused(f"--w: {len(bare)} source or drain region(s) drawn without a contact")

    spice = netlist(params, cell_name)
    spice_path = write_cell(out, layout, spice)
    print(f"crumb prim stack: wrote {out} and {spice_path} ({params.n} x {params.fingers} finger(s), {style})")


def run_ladder(args):
    tech = kit.load()
    try:
        request = ladder.from_options(
            args.taps, args.r, args.unit_r, args.segments, args.names, not args.no_tap, ladder.max_units(tech)
        )
        unit = ladder.size_unit(request, tech, rppd.read("typ"))
    except ParamError as error:
        raise Refused(str(error)) from None
    out = output_path(args.output or f"build/ladder/{ladder.default_name(request)}.gds")

    params = request.params
    layout, _ = ladder.draw_ladder(params, unit, tech, out.stem)
    spice = ladder.netlist(params, unit, out.stem)
    spice_path = write_cell(out, layout, spice)
    segments = ",".join(str(count) for count in params.segments)
    print(
        f"crumb prim ladder: wrote {out} and {spice_path} ({params.taps} taps, segments of {segments} unit(s), "
        f"unit w {unit.w / 1000:g} um l {unit.l / 1000:g} um, {unit.r:.1f} ohm at typical)"
    )


def run_ring(args):
    around = Path(args.around)
    out = output_path(args.output or around.with_name(f"{around.stem}_ring.gds"))
    if around.resolve() == out.resolve():
        raise Refused(f"-o: output {out} would overwrite --around")
    tech = kit.load()
    try:
        width = None if args.width is None else units.length(args.width, "--width")
        params = ring.RingParams(kind=args.kind, width=width, net=args.net)
        width_nm, net = ring.check_params(params, tech)
        core = ring.read_core(around)
        ring.check_core(core, tech)
        spice, renamed = ring.ring_netlist(core, out.stem, params.kind, net)
    except ParamError as error:
        raise Refused(str(error)) from None

    layout, geometry = ring.draw_ring(core, tech, params.kind, width_nm, net, out.stem, renamed)
    spice_path = write_cell(out, layout, spice)
    sides = ", ".join(
        f"{side} {clearance.rule} {clearance.value_nm / 1000:g} um" for side, clearance in geometry.binding.items()
    )
    if geometry.widened_for:
        sides += f"; hole widened for {', '.join(geometry.widened_for)}"
    if renamed is not None:
        sides += f"; core bulk {renamed} renamed {net}"
    print(
        f"crumb prim ring: wrote {out} and {spice_path} ({params.kind} ring, net {net}, "
        f"width {width_nm / 1000:g} um, {geometry.contacts} contacts; binding {sides})"
    )


def run_capcol(args):
    tech = kit.load()
    try:
        requested = units.capacitance(args.c, "--c")
        unit = None if args.unit is None else units.capacitance(args.unit, "--unit")
        rules = capcol.Rules.from_tech(tech)
        column = capcol.plan(requested, unit, capcol.kit_model("tt"), rules)
    except ParamError as error:
        raise Refused(str(error)) from None
    out = output_path(args.output or capcol.default_path(requested, unit))

    layout = capcol.draw_column(column, tech, out.stem)
    spice = capcol.netlist(column, out.stem)
    spice_path = write_cell(out, layout, spice)
    square = f"{column.side_nm / 1000:g} um square" + (f" at {column.binding}" if column.binding else "")
    print(
        f"crumb prim capcol: wrote {out} and {spice_path} ({column.count} x {square}, "
        f"{column.value:.4g} fF at tt, {column.off:+.2%} off {column.requested:.4g} fF)"
    )


def run_pair(args):
    tech = kit.load()
    try:
        params = pair.PairParams(
            kind=args.type,
            w=units.length(args.w, "--w"),
            fingers=matched.parse_count(args.fingers, "--fingers"),
            l=units.length(args.l, "--l"),
            common_centroid=args.common_centroid,
            tap=not args.no_tap,
        )
        cell = pair.check_params(params, tech)
    except ParamError as error:
        raise Refused(str(error)) from None
    out = output_path(args.output or str(pair.DEFAULT_FOLDER / f"{pair.default_name(params)}.gds"))

    layout = matched.draw(cell, tech, out.stem)
    spice_path = write_cell(out, layout, pair.netlist(params, cell, out.stem))
    rows = "two rows, ABBA over BAAB" if params.common_centroid else "one row, ABBA"
    print(
        f"crumb prim pair: wrote {out} and {spice_path} ({params.kind}, {params.fingers} fingers a side "
        f"of w {params.w:g} um l {params.l:g} um, {rows}, dummies tied to {cell.tie})"
    )


def run_mirror(args):
    tech = kit.load()
    try:
        params = mirror.MirrorParams(
            kind=args.type,
            ratio=matched.parse_count(args.ratio, "--ratio"),
            w=units.length(args.w, "--w"),
            fingers=matched.parse_count(args.fingers, "--fingers"),
            l=units.length(args.l, "--l"),
            tap=not args.no_tap,
        )
        cell = mirror.check_params(params, tech)
    except ParamError as error:
        raise Refused(str(error)) from None
    out = output_path(args.output or str(mirror.DEFAULT_FOLDER / f"{mirror.default_name(params)}.gds"))

    layout = matched.draw(cell, tech, out.stem)
    spice_path = write_cell(out, layout, mirror.netlist(params, cell, out.stem))
    order = "".join("R" if key == mirror.REFERENCE else "O" for key in cell.rows[0])
    ratio = f"1:{params.ratio}" if params.ratio else "reference only"
    print(
        f"crumb prim mirror: wrote {out} and {spice_path} ({params.kind}, {ratio}, units of "
        f"{params.fingers} fingers of w {params.w:g} um l {params.l:g} um, slots {order}, dummies tied to {cell.tie})"
    )


def run_check_ring(args):
    tech = kit.load()
    verdict = ringcheck.check(Path(args.file), tech)
    for line in verdict.lines:
        print(line)
    return 0 if verdict.passed else 1


def run_check_ladder(args):
    try:
        passed, lines = ratios.check(args.file)
    except ratios.RatioError as error:
        raise Refused(f"check ladder: {error}") from None
    for line in lines:
        print(line)
    return 0 if passed else 1


def run_block(args):
    out = output_path(args.output)
    schematic_path = Path(args.schematic)
    if not schematic_path.is_file():
        raise Refused(f"--schematic: {schematic_path} does not exist (make driver writes it)")
    tech = kit.load()
    try:
        schematic = parts.read_schematic(schematic_path)
    except parts.SchematicError as error:
        raise Refused(f"--schematic: {error}") from None
    layout = driver.draw(schematic, tech)
    make_folder(out)
    write_output(out, lambda path: write_gds(layout, path))
    box = layout.top_cell().bbox()
    width, height = box.width() / 1000, box.height() / 1000
    print(
        f"crumb block driver: wrote {out} ({width:g} x {height:g} um, {width * height:.0f} um2; "
        f"stacks of {schematic.stack_fingers} fingers of {schematic.stack_n} devices)"
    )


def refuse_not_built(argv):
    """Refuse a command of the plan that is not built yet, whatever options follow it."""
    for words, (what, row) in NOT_BUILT.items():
        command, option = (words[:-1], words[-1]) if words[-1].startswith("--") else (words, None)
        if tuple(argv[:len(command)]) != command:
            continue
        if option is None or any(arg == option or arg.startswith(f"{option}=") for arg in argv[len(command):]):
            raise Refused(f"{' '.join(words)}: the {what} is not built yet (open in {PENDING} as {row})")


def add_not_built(commands, words):
    what, _ = NOT_BUILT[words]
    commands.add_parser(words[-1], help=f"{what} (not built yet)", add_help=False)


def run_check_antenna(args):
    status = 0
    for path in args.files:
        try:
            verdict = antenna.check(path)
        except antenna.AntennaError as error:
            print(f"antenna: cannot run: {error}", file=sys.stderr)
            return EXIT_REFUSED
        for line in verdict.lines():
            print(line)
        status = status or (0 if verdict.passed else 1)
    return status


def build_parser():
    parser = Parser(prog="crumb", description="CRUMB layout primitives for IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)
    prim = commands.add_parser("prim", help="draw a layout primitive")
    prims = prim.add_subparsers(dest="primitive", required=True, parser_class=Parser)

    stack = prims.add_parser("stack", help="stack of 1 to 4 sg13_lv_nmos in series")
    stack.add_argument("--n", type=int, required=True, help="devices in series, 1 to 4")
    stack.add_argument("--w", required=True, help="width of one finger, um or with a suffix (4, 4u)")
    stack.add_argument("--fingers", type=int, required=True, help="series chains in parallel")
    stack.add_argument("--l", default="0.13", help="gate length, um or with a suffix (default 0.13)")
    style = stack.add_mutually_exclusive_group(required=True)
    style.add_argument("--merged", action="store_true", help="internal nodes as bare diffusion")
    style.add_argument("--contacted", action="store_true", help="internal nodes contacted and strapped")
    stack.add_argument("--no-tap", action="store_true", help="leave out the substrate tap, for a cell placed in a ring")
    stack.add_argument("--strap", help="width of the source and drain column metal, um or with a suffix (merged stacks)")
    stack.add_argument(
        "--shield", action="store_true",
        help="source metal between neighbouring gate buses and between the gate bus and the drain bus",
    )
    stack.add_argument("-o", dest="output", required=True, help="output GDS; the netlist goes beside it")
    stack.set_defaults(run=run_stack)

    resistors = prims.add_parser("ladder", help="rppd units in series with taps between segments")
    resistors.add_argument("--taps", type=int, help="ports along the string, both ends counted")
    resistors.add_argument("--r", help="resistance of each segment when all are equal, ohm (2k, 2.5k, 500)")
    resistors.add_argument("--unit-r", help="resistance of one rppd unit, ohm (default --r, one unit per segment)")
    resistors.add_argument("--segments", help="units per segment from the first tap, such as 4,7,8; needs --unit-r")
    resistors.add_argument("--names", help="tap names from the first tap, comma separated (default T0 to Tn)")
    resistors.add_argument("--no-tap", action="store_true", help="leave out the substrate tap, for a cell placed in a ring")
    resistors.add_argument("-o", dest="output", help="output GDS, default under build/ladder/; the netlist goes beside it")
    resistors.set_defaults(run=run_ladder)

    pairs = prims.add_parser("pair", help="interdigitated pair of sg13_lv_nmos or sg13_lv_pmos with dummies")
    pairs.add_argument("--type", required=True, help="nmos or pmos")
    pairs.add_argument("--w", required=True, help="width of one finger, um or with a suffix (2, 500n, 2u)")
    pairs.add_argument("--fingers", required=True, help="fingers of each side, a multiple of 4")
    pairs.add_argument("--l", default="0.13", help="gate length, um or with a suffix (default 0.13)")
    pairs.add_argument("--common-centroid", action="store_true", help="two rows, ABBA above BAAB")
    pairs.add_argument("--no-tap", action="store_true", help="leave out the ptap ring, for an NMOS cell placed in a ring")
    pairs.add_argument("-o", dest="output", help="output GDS, default under build/pair/; the netlist goes beside it")
    pairs.set_defaults(run=run_pair)

    mirrors = prims.add_parser("mirror", help="1:N current mirror of sg13_lv_nmos or sg13_lv_pmos with dummies")
    mirrors.add_argument("--type", required=True, help="nmos or pmos")
    mirrors.add_argument("--ratio", required=True, help="output units per reference unit; 0 draws the reference alone")
    mirrors.add_argument("--w", required=True, help="width of one finger, um or with a suffix (5, 5u)")
    mirrors.add_argument("--fingers", default="2", help="fingers of one unit, even (default 2)")
    mirrors.add_argument("--l", default="0.13", help="gate length, um or with a suffix (default 0.13)")
    mirrors.add_argument("--no-tap", action="store_true", help="leave out the ptap ring, for an NMOS cell placed in a ring")
    mirrors.add_argument("-o", dest="output", help="output GDS, default under build/mirror/; the netlist goes beside it")
    mirrors.set_defaults(run=run_mirror)


    column = prims.add_parser("capcol", help="column of cap_cmim units with tied plates")
    column.add_argument("--c", required=True, help="capacitance at tt, such as 400f or 1.2p")
    column.add_argument("--unit", help="unit capacitance, such as 100f (default a 10 um square)")
    column.add_argument(
        "-o", dest="output", help="output GDS, default build/capcol/capcol_C.gds; the netlist goes beside it"
    )
    column.set_defaults(run=run_capcol)

    guard = prims.add_parser("ring", help="guard ring round an existing cell")
    guard.add_argument("--around", required=True, help="GDS of the cell to ring, with its .spice beside it")
    guard.add_argument("--kind", required=True, choices=ring.KINDS, help="ptap (substrate) or ntap (NWell) ring")
    guard.add_argument("--width", help="tap diffusion width, um or with a suffix (default the least that holds a contact)")
    guard.add_argument("--net", help="ring net name (default B for ptap, NW for ntap)")
    guard.add_argument(
        "-o", dest="output", help="output GDS, default NAME_ring.gds beside --around; the netlist goes beside it"
    )
    guard.set_defaults(run=run_ring)

    block = commands.add_parser("block", help="draw an assembled block")
    blocks = block.add_subparsers(dest="block", required=True, parser_class=Parser)
    drawn_driver = blocks.add_parser("driver", help="the driver, from its schematic netlist and the primitives")
    drawn_driver.add_argument("--schematic", default="build/driver/driver.spice", help="netlist that make driver writes")
    drawn_driver.add_argument("-o", dest="output", default="build/driver/driver.gds", help="output GDS")
    drawn_driver.add_argument("--datasheet", help="CACE datasheet to write (not built yet)")
    drawn_driver.set_defaults(run=run_block)

    check = commands.add_parser("check", help="check a drawn layout")
    checks = check.add_subparsers(dest="check", required=True, parser_class=Parser)
    continuity = checks.add_parser("ring", help="guard ring closed in diffusion and Metal1 round every gate")
    continuity.add_argument("file", help="GDS to check")
    continuity.set_defaults(run=run_check_ring)
    drawn = checks.add_parser("ladder", help="drawn tap ratios and resistance of a ladder against its netlist")
    drawn.add_argument("file", help="GDS to check, with its .spice beside it")
    drawn.set_defaults(run=run_check_ladder)
    antennas = checks.add_parser("antenna", help="the kit's antenna deck, no violation allowed")
    antennas.add_argument("files", nargs="+", help="GDS files to check")
    antennas.set_defaults(run=run_check_antenna)

    for words in NOT_BUILT:
        if len(words) == 1:
            add_not_built(commands, words)
    return parser


def main(argv=None):
    parser = build_parser()
    argv = sys.argv[1:] if argv is None else list(argv)
    try:
        refuse_not_built(argv)
        args = parser.parse_args(argv)
        status = args.run(args)
    except Refused as error:
        print(f"crumb: {error}", file=sys.stderr)
        return EXIT_REFUSED
    except (kit.KitError, inspect.LayoutError, rppd.ModelError) as error:
        print(f"crumb: {error}", file=sys.stderr)
        return EXIT_REFUSED
    except OSError as error:
        print(f"crumb: {error}", file=sys.stderr)
        return EXIT_REFUSED
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
