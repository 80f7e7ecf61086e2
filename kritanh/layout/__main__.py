# Layout build command

import argparse
import sys

from .bipolar import PNP, PnpArray
from .cells import CELLS, UNIT, build, write_cell
from .devices import BIPOLAR_MODELS, MOS_MINIMA, RES_WIDTHS, Bipolar, Mos, Resistor
from .magic import LayoutError, MagicError
from .passives import ResistorArray
from .primitives import CascodeMirror, CascodeMirrorP, Doublet, RatioedPair, SimpleMirror
from .rows import Group, Plan

PROG = "python -m kritanh.layout"

EPILOG = """\
To draw one primitive with your own parameters, name it first:
  {prog} PRIMITIVE [options] --out DIR      ({prog} PRIMITIVE --help lists its options)

cells:      {cells}
primitives: {primitives}
"""


class CommandError(Exception):
    pass


def names(text, count=None, what="nets"):
    """Split a comma list, optionally of an exact length."""
    items = [item.strip() for item in text.split(",")]
    if count is not None and len(items) != count:
        raise CommandError(f"{what} takes {count} comma-separated names, got {text!r}")
    return items


def whole_numbers(text, what):
    try:
        values = [int(item) for item in text.split(",")]
    except ValueError as error:
        raise CommandError(f"{what} must be comma-separated whole numbers, got {text!r}") from error
    return values


def ratio(text):
    parts = text.split(":")
    try:
        if len(parts) != 2:
            raise ValueError
        return int(parts[0]), int(parts[1])
    except ValueError as error:
        raise CommandError(f"--ratio must be M:N in whole units, got {text!r}") from error


def size(text, what):
    parts = text.split("/")
    try:
        if len(parts) != 2:
            raise ValueError
        return float(parts[0]), float(parts[1])
    except ValueError as error:
        raise CommandError(f"{what} must be W/L in um, got {text!r}") from error


def mos(text, model, what="--unit"):
    w, l = size(text, what)
    return Mos(model, w, l)


# Primitive plans from parsed options

def pair_plan(args):
    m, n = ratio(args.ratio)
    gates, drains = names(args.gates, 2, "--gates"), names(args.drains, 2, "--drains")
    pair = RatioedPair(m, n, mos(args.unit, args.model), gates=tuple(gates), drains=tuple(drains),
                       source=args.source, dummies=args.dummies, dummy_net=args.vss)
    ports = gates + drains + [args.source, args.vss]
    return Plan(groups=[Group([pair.row()])], ports=ports, ring_net=args.vss), f"pair_{m}x{n}"


def doublet_plan(args):
    wide, narrow = ratio(args.ratio)
    gates, drains = names(args.gates, 2, "--gates"), names(args.drains, 2, "--drains")
    sources = names(args.sources, 2, "--sources")
    core = Doublet(wide, narrow, mos(args.unit, args.model), gates=tuple(gates), drains=tuple(drains),
                   sources=tuple(sources), dummies=args.dummies, dummy_net=args.vss)
    ports = gates + drains + sources + [args.vss]
    return Plan(groups=[Group([core.row()])], ports=ports, ring_net=args.vss), f"doublet_{wide}x{narrow}"


def mirror_outputs(args, ratios):
    if args.outputs is None:
        return [f"out{index + 1}" for index in range(len(ratios))]
    return names(args.outputs, len(ratios), "--outputs")


def mirror_plan(args):
    ratios = whole_numbers(args.ratios, "--ratios")
    outputs = mirror_outputs(args, ratios)
    mirror = SimpleMirror(mos(args.unit, args.model), ratios, input_net=args.input, outputs=outputs,
                          vss=args.vss, dummies=args.dummies)
    ports = [args.input] + outputs + [args.vss]
    tag = "_".join(str(r) for r in ratios)
    return Plan(groups=[mirror.group()], ports=ports, ring_net=args.vss), f"mirror_{tag}"


def cascode_plan(args):
    ratios = whole_numbers(args.ratios, "--ratios")
    outputs = mirror_outputs(args, ratios)
    devices = (mos(args.unit, args.model), mos(args.cascode, args.model, "--cascode"),
               Resistor(args.bias_model, args.bias_length), ratios)
    nets = {"input_net": args.input, "outputs": outputs, "vss": args.vss, "dummies": args.dummies}
    tag = "_".join(str(r) for r in ratios)

    # the pfet mirror adds its supply and a second group for its bias resistor
    if args.model.startswith("pfet"):
        mirror = CascodeMirrorP(*devices, vdd=args.vdd, **nets)
        ports = [args.input] + outputs + [args.vdd, args.vss]
        return Plan(groups=mirror.groups(), ports=ports, ring_net=args.vss), f"cascode_mirror_p_{tag}"
    mirror = CascodeMirror(*devices, **nets)
    ports = [args.input] + outputs + [args.vss]
    return Plan(groups=[mirror.group()], ports=ports, ring_net=args.vss), f"cascode_mirror_{tag}"


def resistor_parts(text):
    """Read COUNTxMODEL:LENGTH parts, comma-separated, in chain order."""
    parts = []
    for item in text.split(","):
        try:
            count, rest = item.strip().split("x", 1)
            model, length = rest.split(":")
            count, length = int(count), float(length)
        except ValueError as error:
            raise CommandError(f"--parts takes COUNTxMODEL:LENGTH items, got {item.strip()!r}") from error
        if model not in RES_WIDTHS:
            raise CommandError(f"--parts names {model!r}, which is not one of {', '.join(sorted(RES_WIDTHS))}")
        parts.append((count, Resistor(model, length)))
    return parts


def resistors_plan(args):
    ends = names(args.ends, 2, "--ends")
    if args.parts:
        parts = resistor_parts(args.parts)
        array = ResistorArray(parts, ends=tuple(ends), dummy_net=args.vss)
        name = f"resistors_{array.segments}"
    else:
        array = ResistorArray(args.segments, Resistor(args.model, args.length), ends=tuple(ends), dummy_net=args.vss)
        name = f"resistors_{args.segments}"
    ports = ends + [args.vss]
    return Plan(groups=[array.group()], ports=ports, ring_net=args.vss), name


def pnp_plan(args):
    emitters = names(args.emitters, 2, "--emitters")
    array = PnpArray(Bipolar(args.model), emitter_one=emitters[0], emitter_eight=emitters[1],
                     base=args.vss, collector=args.vss)
    ports = emitters + [args.vss]
    return Plan(groups=[array.group()], ports=ports, ring_net=args.vss), "pnp_array"


def common(parser, vss=True):
    parser.add_argument("--name", help="cell name (default: from the primitive and its parameters)")
    parser.add_argument("--out", default="build/layout", help="output folder (default: build/layout)")
    if vss:
        parser.add_argument("--vss", default="vss", help="substrate net, also the guard ring's and the dummies' (default: vss)")


def mos_options(parser, model, unit):
    # Offer only the devices whose body the primitive's own ring ties
    kind = model.split("_")[0]
    choices = sorted(name for name in MOS_MINIMA if name.startswith(kind))
    parser.add_argument("--model", default=model, choices=choices, help=f"device (default: {model})")
    parser.add_argument("--unit", default=unit, help=f"unit finger W/L in um (default: {unit})")
    parser.add_argument("--dummies", type=int, default=1, help="dummies at each row end (default: 1)")


def mirror_options(parser):
    parser.add_argument("--ratios", default="1,2", help="output ratios to the input, comma-separated (default: 1,2)")
    parser.add_argument("--input", default="iin", help="input net (default: iin)")
    parser.add_argument("--outputs", help="output nets, one per ratio (default: out1, out2, ...)")


def bias_options(parser):
    parser.add_argument("--bias-model", default="res_xhigh_po_0p35", choices=sorted(RES_WIDTHS),
                        help="bias resistor (default: res_xhigh_po_0p35)")
    parser.add_argument("--bias-length", type=float, default=3.5, help="bias resistor length in um (default: 3.5)")


def primitive_parsers():
    unit = f"{UNIT.w:g}/{UNIT.l:g}"
    parsers = {}

    def new(name, about, build_plan):
        parser = argparse.ArgumentParser(prog=f"{PROG} {name}", description=about)
        parser.set_defaults(plan=build_plan)
        parsers[name] = parser
        return parser

    parser = new("pair", "A source-coupled pair of M and N unit fingers about one centroid, in a p+ guard ring.",
                 pair_plan)
    parser.add_argument("--ratio", default="15:4", help="units of the two devices, M:N (default: 15:4)")
    mos_options(parser, "nfet_01v8", unit)
    parser.add_argument("--gates", default="inp,inn", help="gate nets (default: inp,inn)")
    parser.add_argument("--drains", default="outp,outn", help="drain nets (default: outp,outn)")
    parser.add_argument("--source", default="s", help="common source net (default: s)")
    common(parser)

    parser = new("doublet-core", "Two ratioed pairs on one row, the second the mirror of the first, "
                 "each device about the centre, in a p+ guard ring.", doublet_plan)
    parser.add_argument("--ratio", default="15:4", help="wide and narrow units, W:N (default: 15:4)")
    mos_options(parser, "nfet_01v8", unit)
    parser.add_argument("--gates", default="inp,inn", help="gate nets (default: inp,inn)")
    parser.add_argument("--drains", default="outp,outn", help="drain nets (default: outp,outn)")
    parser.add_argument("--sources", default="sa,sb", help="source nets of the two pairs (default: sa,sb)")
    common(parser)

    parser = new("mirror", "An nfet mirror of long unit devices, diode in the middle, in a p+ guard ring.",
                 mirror_plan)
    mirror_options(parser)
    mos_options(parser, "nfet_01v8", "6/8")
    common(parser)

    parser = new("cascode-mirror", "An nfet mirror with wide-swing cascodes biased by a resistor.", cascode_plan)
    mirror_options(parser)
    mos_options(parser, "nfet_01v8", "4/8")
    parser.add_argument("--cascode", default="4/1", help="cascode W/L in um (default: 4/1)")
    bias_options(parser)
    common(parser)

    parser = new("cascode-mirror-p", "A pfet mirror with wide-swing cascodes in one n-well, "
                 "its bias resistor in a p+ ring of its own.", cascode_plan)
    mirror_options(parser)
    mos_options(parser, "pfet_01v8", "20/2")
    parser.add_argument("--cascode", default="10/0.5", help="cascode W/L in um (default: 10/0.5)")
    bias_options(parser)
    parser.set_defaults(bias_length=2.5)
    parser.add_argument("--vdd", default="vdd", help="supply net, also the n-ring's (default: vdd)")
    common(parser)

    parser = new("resistors", "Kit resistor segments in series, ringed by dummy segments of each column's kind.",
                 resistors_plan)
    parser.add_argument("--segments", type=int, default=4, help="equal segments in series (default: 4)")
    parser.add_argument("--model", default="res_xhigh_po_0p69", choices=sorted(RES_WIDTHS),
                        help="resistor of the equal segments (default: res_xhigh_po_0p69)")
    parser.add_argument("--length", type=float, default=2.0, help="segment length in um (default: 2)")
    parser.add_argument("--parts", help="a composite chain in place of equal segments, as COUNTxMODEL:LENGTH items "
                        "in chain order, for example 2xres_high_po_0p35:2.3,1xres_xhigh_po_0p69:0.7")
    parser.add_argument("--ends", default="ra,rb", help="end nets of the chain (default: ra,rb)")
    common(parser)

    parser = new("pnp-array", "A 3 x 3 pnp_05v5 array, one unit in the centre and eight around it, "
                 "bases and collectors on the substrate net.", pnp_plan)
    parser.add_argument("--model", default=PNP.model, choices=sorted(BIPOLAR_MODELS),
                        help=f"pnp (default: {PNP.model})")
    parser.add_argument("--emitters", default="e1,e8", help="emitter nets of the one and the eight (default: e1,e8)")
    common(parser)
    return parsers


def draw_primitive(parser, argv):
    args = parser.parse_args(argv)
    try:
        plan, default_name = args.plan(args)
        name = args.name or default_name
        print(f"layout: drawing {name}", flush=True)
        width, height = write_cell(plan, name, args.out)
    except (CommandError, LayoutError, MagicError) as error:
        print(f"layout: error: {error}", file=sys.stderr)
        return 1 if isinstance(error, MagicError) else 2
    print(f"layout: {name} is {width:.3f} x {height:.3f} um; wrote {name}.mag with its device cells, "
          f"{name}.gds and {name}.spice in {args.out}", flush=True)
    return 0


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    primitives = primitive_parsers()
    if argv and argv[0] in primitives:
        return draw_primitive(primitives[argv[0]], argv[1:])

    parser = argparse.ArgumentParser(
        prog=PROG, description="Draw kritanh cells with Magic.",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        epilog=EPILOG.format(prog=PROG, cells=" ".join(CELLS), primitives=" ".join(primitives)))
    parser.add_argument("cells", nargs="*", help="cells to draw (default: all)")
    parser.add_argument("--out", default="build/layout", help="output folder (default: build/layout)")
    args = parser.parse_args(argv)
    cells = args.cells or list(CELLS)
    unknown = [name for name in cells if name not in CELLS]
    if unknown:
        print(f"layout: error: unknown cell {', '.join(unknown)}; cells: {' '.join(CELLS)}; "
              f"primitives: {' '.join(primitives)}", file=sys.stderr)
        return 2
    for name in cells:
        print(f"layout: drawing {name}", flush=True)
        try:
            width, height = build(name, args.out)
        except (LayoutError, MagicError) as error:
            print(f"layout: error: {name}: {error}", file=sys.stderr)
            return 1
        print(f"layout: {name} is {width:.3f} x {height:.3f} um", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
