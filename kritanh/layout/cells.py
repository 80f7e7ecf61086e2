# Test cells and blocks of kritanh

import shutil
import tempfile
from pathlib import Path

from .bipolar import PnpArray
from .devices import Mos, Resistor
from .magic import LayoutError, MagicError, MagicScript, build_cell
from .netlist import netlist
from .nets import check_name
from .passives import ResistorArray
from .primitives import CascodeMirror, CascodeMirrorP, Doublet, RatioedPair, SimpleMirror
from .rows import Finger, Group, Plan, Row, draw, tap

# Core unit finger: W/L of 80 keeps the pairs in weak inversion at twice the nominal tail
UNIT = Mos("nfet_01v8", 40, 0.5)

# Cascoded mirror primitive: long mirror devices, short cascodes, about 31 kohm bias resistor
# The widths leave both devices saturated at 125 C with the outputs at 0.5 V. A mirror of 10 um
# or wider puts the top of its diffusion over 15 um from the ring taps (LU.2). The resistor
# length is centred between the hot and cold ends of the resistor's temperature coefficient,
# which ngspice drops.
MIRROR = Mos("nfet_01v8", 9, 8)
CASCODE = Mos("nfet_01v8", 10, 1)
BIAS = Resistor("res_xhigh_po_0p35", 4.25)

# pfet mirror: L of 2 um holds the pfet threshold down at ss_cold, about 18 kohm bias resistor
MIRROR_P = Mos("pfet_01v8", 20, 2)
CASCODE_P = Mos("pfet_01v8", 10, 0.5)
BIAS_P = Resistor("res_xhigh_po_0p35", 2.5)

# Tails: one long device each, sized between noise and hot headroom (Doublet characterisation, "Tails")
TAIL = Mos("nfet_01v8", 6, 8)


def tail_mirror(ratios, outputs, input_net):
    return SimpleMirror(TAIL, ratios, input_net=input_net, outputs=outputs)


def pair_15x4():
    row = RatioedPair(15, 4, UNIT, source="s").row()
    return Plan(groups=[Group([row])], ports=["inp", "inn", "outp", "outn", "s", "vss"])


def pair_19x19():
    row = RatioedPair(19, 19, UNIT, source="s").row()
    return Plan(groups=[Group([row])], ports=["inp", "inn", "outp", "outn", "s", "vss"])


def mirror_n():
    group = CascodeMirror(MIRROR, CASCODE, BIAS, [1, 2], input_net="iin", outputs=["out1", "out2"]).group()
    return Plan(groups=[group], ports=["iin", "out1", "out2", "vss"])


def mirror_p():
    mirror = CascodeMirrorP(MIRROR_P, CASCODE_P, BIAS_P, [1, 2], input_net="iin", outputs=["out1", "out2"])
    return Plan(groups=mirror.groups(), ports=["iin", "out1", "out2", "vdd", "vss"])


def guard_p():
    device = Mos("nfet_01v8", 4, 1)
    row = Row([Finger(device, "M1", gate="g", left="s", right="d")])
    return Plan(groups=[Group([row])], ports=["d", "g", "s", "vss"])


def gm_doublet(reference="iref"):
    tails = tail_mirror([1, 1], ["sa", "sb"], reference).group()
    core = Doublet(15, 4, UNIT).row()
    return Plan(groups=[tails, Group([core])], ports=["vss", "inp", "inn", "outp", "outn", reference])


def gm_pair(reference="iref"):
    tail = tail_mirror([2], ["s"], reference).group()
    core = RatioedPair(19, 19, UNIT, source="s").row()
    return Plan(groups=[tail, Group([core])], ports=["vss", "inp", "inn", "outp", "outn", reference])


# PTAT source: low-threshold devices, so that the loop and its amplifier fit under 1.62 V at ss and -40 C.
# L of 4 um on every pfet holds the output copy within 2% over temperature, although its drain
# sits at the tail reference while the loop's drains sit at the pnp emitters.
PTAT_P = Mos("pfet_01v8_lvt", 12, 4)
PTAT_N = Mos("nfet_01v8_lvt", 6, 4)
# Start-up: MSD copies the current of the bias diode M10 against the weak MPU, so the kick
# MST turns on whenever the loop carries little current, whatever charge a supply dip left
# on the bias nodes. MPU is no longer than the loop's pfets, which set the pitch of its row.
# MST is narrow and long, because a harder kick let a simulation step of the ramp put the short
# res_xhigh_po segment on the negative branch of the kit's body model.
START_P = Mos("pfet_01v8", 0.42, 4)
START_SENSE = Mos("nfet_01v8_lvt", 6, 2)
START_N = Mos("nfet_01v8", 0.42, 4)
# Composite PTAT resistor: one res_xhigh_po segment amid six res_high_po, whose positive
# coefficient cancels the rest of the drift (fraction chosen by make drift, doc/drift.md)
PTAT_XHIGH = Resistor("res_xhigh_po_0p69", 0.52)
PTAT_HIGH = Resistor("res_high_po_0p35", 2.35)
PTAT_PARTS = [(3, PTAT_HIGH), (1, PTAT_XHIGH), (3, PTAT_HIGH)]

# pfet row: M3 and M4 about the centre within a sixth of a slot, the amplifier's loads M6 and M7
# side by side between them and the output M5 symmetric about them. The bias copy M8 takes the
# dummies' place at the ends, because its current only biases the amplifier.
PTAT_P_ORDER = "8555555344673345555558"
PTAT_P_NETS = {"3": ("pg", "r"), "4": ("pg", "e1"), "5": ("pg", None), "6": ("od", "od"), "7": ("od", "pg"),
               "8": ("pg", "nb2")}

# Amplifier pair in common centroid over two rows: M1 senses r, M2 senses e1. Eight units a side
# keep its gate-source voltage low enough that the tail M9 holds over 4 UT at ss and 125 C.
PTAT_PAIR_ORDER = "21211212"
PTAT_PAIR_NETS = {"1": ("r", "od"), "2": ("e1", "pg")}


def amplifier_pair(row, order):
    """Half the amplifier pair between dummies, with a substrate tap at each end and in its middle."""
    fingers = [tap(f"MNTAP{row}L", "vss"), Finger(PTAT_N, f"MND{row}L", gate="vss", left="vss", right="vss")]
    for index, slot in enumerate(order):
        if index == len(order) // 2:
            fingers.append(tap(f"MNTAP{row}M", "vss"))
        gate, drain = PTAT_PAIR_NETS[slot]
        fingers.append(Finger(PTAT_N, f"MN{slot}_{row}{index}", gate=gate, left="ot", right=drain))
    return fingers + [Finger(PTAT_N, f"MND{row}R", gate="vss", left="vss", right="vss"), tap(f"MNTAP{row}R", "vss")]


def ptat_groups(out="iout", tails=()):
    """The PTAT source as two groups, with room for the tail mirror on its bottom row.

    The pnp array, the resistor array and the amplifier share three rows of about
    the pnp's height, which keeps the source short enough to sit under the core.
    """
    # Substrate taps stand in the amplifier's rows, because their routing channels push the ring past LU.2's 15 um.
    # amplifier tail and bias diodes, then half the pair
    middle = [tap("MNTAPB", "vss"), Finger(PTAT_N, "MN9", gate="nb", left="vss", right="ot"),
              Finger(PTAT_N, "MN10", gate="nb", left="vss", right="nb"),
              Finger(PTAT_N, "MN11", gate="nb2", left="nb", right="nb2")]
    middle += amplifier_pair(1, PTAT_PAIR_ORDER[::-1].translate(str.maketrans("12", "21")))

    # other half of the pair, start-up sense and kick
    top = amplifier_pair(2, PTAT_PAIR_ORDER)
    top += [Finger(START_SENSE, "MSD1", gate="nb", left="vss", right="st"),
            Finger(START_SENSE, "MSD2", gate="nb", left="vss", right="st"),
            Finger(START_N, "MST", gate="st", left="vss", right="pg")]

    # pnp 1:8 array and the resistor array with its dummy ring, row by row
    pnps = PnpArray(emitter_one="e1", emitter_eight="e8").rows()
    resistors = ResistorArray(PTAT_PARTS, ends=("r", "e8"), prefix="RP").rows()
    rows = [Row(a.fingers + b.fingers) for a, b in zip(pnps, resistors)]
    rows[0].fingers += list(tails)
    rows[1].fingers += middle
    rows[2].fingers += top
    core = Group(rows=rows)

    # pfet row in its well, the start-up pull-up at its end
    counts = {}
    mirror = [Finger(START_P, "MPU", gate="nb", left="vdd", right="st")]
    for slot in PTAT_P_ORDER:
        counts[slot] = counts.get(slot, 0) + 1
        gate, drain = PTAT_P_NETS[slot]
        mirror.append(Finger(PTAT_P, f"MP{slot}_{counts[slot]}", gate=gate, left="vdd", right=drain or out))
    pfets = Group(rows=[Row(mirror)], ring_kind="n", ring_net="vdd")
    return core, pfets


def ptat():
    return Plan(groups=list(ptat_groups()), ports=["vdd", "vss", "iout"])


def doublet():
    tails = tail_mirror([1, 1], ["sa", "sb"], "itune").group().rows[0].fingers
    core, pfets = ptat_groups(out="itune", tails=tails)
    pair = Group([Doublet(15, 4, UNIT).row()])
    return Plan(groups=[core, pair, pfets], ports=["vdd", "vss", "inp", "inn", "outp", "outn", "itune"])


def refpair():
    tails = tail_mirror([2], ["s"], "itune").group().rows[0].fingers
    core, pfets = ptat_groups(out="itune", tails=tails)
    pair = Group([RatioedPair(19, 19, UNIT, source="s").row()])
    return Plan(groups=[core, pair, pfets], ports=["vdd", "vss", "inp", "inn", "outp", "outn", "itune"])


# PTAT resistor test cell: four 2 um segments of about 6 kohm each
RES_UNIT = Resistor("res_xhigh_po_0p69", 2)


def res_array():
    group = ResistorArray(4, RES_UNIT).group()
    return Plan(groups=[group], ports=["ra", "rb", "vss"])


# Composite resistor test cell: res_high_po either side of one res_xhigh_po segment
COMPOSITE_PARTS = [(2, Resistor("res_high_po_0p35", 2.3)), (1, Resistor("res_xhigh_po_0p69", 0.7)),
                   (2, Resistor("res_high_po_0p35", 2.3))]


def res_composite():
    group = ResistorArray(COMPOSITE_PARTS).group()
    return Plan(groups=[group], ports=["ra", "rb", "vss"])


def pnp_1x8():
    group = PnpArray().group()
    return Plan(groups=[group], ports=["e1", "e8", "vss"])


# Cells handed over with a LEF abstract
WITH_LEF = {"doublet"}
LEF_HEADER = "# Generated by kritanh.layout with Magic's lef write; rebuild with make views\n"

CELLS = {
    "pair_15x4": pair_15x4,
    "pair_19x19": pair_19x19,
    "mirror_n": mirror_n,
    "mirror_p": mirror_p,
    "guard_p": guard_p,
    "gm_doublet": gm_doublet,
    "gm_pair": gm_pair,
    "ptat": ptat,
    "doublet": doublet,
    "refpair": refpair,
    "pnp_1x8": pnp_1x8,
    "res_array": res_array,
    "res_composite": res_composite,
}


def write_cell(plan, name, outdir, lef=False):
    """Draw a plan into outdir: the .mag with its device cells, the GDS, a netlist for LVS and a LEF.

    Nothing lands in outdir unless Magic has drawn the whole cell, the device
    cache included. Returns the width and height of the cell's GDS in um.
    """
    check_name("cell name", name)
    outdir = Path(outdir)
    script = MagicScript(name)
    scratch = Path(tempfile.mkdtemp(prefix="kritanh-cache-"))
    try:
        # keep the device cache in scratch until the build succeeds
        cache = scratch / "devices.json"
        if (outdir / "devices.json").is_file():
            shutil.copy(outdir / "devices.json", cache)
        _, ports, _ = draw(plan, script, cache_path=cache)
        text = netlist(plan, name)
        for index, net in enumerate(plan.ports, start=1):
            script.port(net, "metal3", ports[net], index)
        script.finish(write_lef=lef)
        products = [f"{name}.mag", f"{name}.gds"] + ([f"{name}.lef"] if lef else [])
        build_cell(script, outdir, products, extra={f"{name}.spice": text})
        if cache.is_file():
            shutil.copy(cache, outdir / "devices.json")
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    if lef:
        path = outdir / f"{name}.lef"
        path.write_text(LEF_HEADER + path.read_text())
    return gds_size(outdir / f"{name}.gds", name)


def gds_size(path, name):
    """Width and height in um of a cell as its GDS holds it, implants that Magic grows included."""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MagicError(f"{path} cannot be read back ({error})") from error
    cell = layout.cell(name)
    if cell is None or cell.dbbox().empty():
        raise MagicError(f"{path} holds no drawn cell {name}")
    box = cell.dbbox()
    return round(box.width(), 3), round(box.height(), 3)


def build(name, outdir):
    """Draw one of the named cells."""
    if name not in CELLS:
        raise LayoutError(f"unknown cell {name!r}; known cells: {', '.join(CELLS)}")
    return write_cell(CELLS[name](), name, outdir, lef=name in WITH_LEF)
