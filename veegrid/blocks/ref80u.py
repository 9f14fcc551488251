"""ref80u: the PTAT-over-R reference core with its amplifier, start-up and output mirrors
(doc/reference.md)."""

from ..netlist import NFET, PFET, Cell, Device, Instance, Passive, Port
from . import block
from .trim_ladder import RESISTOR

NAME = "ref80u"
PNP_GROUP = "pnp_group"
R1_LADDER = "trim_ladder"
R2_LADDER = "trim_ladder_r2"
INVERTER = "inverter"
PARTS = (PNP_GROUP, R1_LADDER, R2_LADDER)
MIM = "sky130_fd_pr__cap_mim_m3_1"
SUPPLY = "vdda"
MIN_FINGER_UM = 0.42
# the devices stand in a labelled grid, because the families share vdda and the stack drawing
# joins every device on it into one stack
SCHEMATIC_COLUMNS = 8
GROUND = "vss"


def ports(segments):
    return ([Port(f"trim{bit}", "in") for bit in range(segments)]
            + [Port("iout", "out"), Port("ibias", "out"), Port(SUPPLY, "inout"), Port(GROUND, "inout")])


def _pfet(name, w, l, d, g, s, nf=1):
    return Device(name, PFET, w, l, d=d, g=g, s=s, b=SUPPLY, nf=nf)


def _nfet(name, w, l, d, g, s, nf=1):
    return Device(name, NFET, w, l, d=d, g=g, s=s, b=GROUND, nf=nf)


def check(size):
    """Sizes that a description cannot be drawn from."""
    if size["output_units"] < 2:
        raise ValueError(f"ref80u.output_units is {size['output_units']}; iout needs at least two units")
    if size["start_ratio"] < 2:
        raise ValueError(f"ref80u.start_ratio is {size['start_ratio']}; the start-up pair needs a wider e8 side")
    if size["start_pull_stack"] < 1:
        raise ValueError(f"ref80u.start_pull_stack is {size['start_pull_stack']}; the sink on sx needs a device")
    if size["weak_output_fingers"] >= size["weak_diode_fingers"]:
        raise ValueError("ref80u.weak_output_fingers must be fewer than ref80u.weak_diode_fingers")
    for key in ("unit", "sink", "tail", "pair"):
        if size[f"{key}_w_um"] / size[f"{key}_fingers"] < MIN_FINGER_UM:
            raise ValueError(f"ref80u.{key}_w_um over ref80u.{key}_fingers gives fingers below {MIN_FINGER_UM} um")


def _main_family(size):
    """pfet units on vg, each with its cascode on vc: the two core sources, the iout units and
    the copy that biases the nfets."""
    unit = dict(w=size["unit_w_um"], l=size["unit_l_um"], nf=size["unit_fingers"])
    cascode = (size["cascode_w_um"], size["cascode_l_um"])
    units = size["output_units"]
    devices = [_pfet("MPA", d="pa", g="vg", s=SUPPLY, **unit),
               _pfet("MPB", d="pb", g="vg", s=SUPPLY, **unit),
               _pfet("MPN", d="pn", g="vg", s=SUPPLY, **unit)]
    devices += [_pfet(f"MPO{index}", d="po", g="vg", s=SUPPLY, **unit) for index in range(units)]
    devices += [_pfet("MCA", *cascode, d="a", g="vc", s="pa"),
                _pfet("MCB", *cascode, d="b", g="vc", s="pb"),
                _pfet("MCN", *cascode, d="vn", g="vc", s="pn"),
                _pfet("MCO", units * cascode[0], cascode[1], d="iout", g="vc", s="po", nf=units),
                _pfet("MPC", size["cascode_bias_w_um"], size["cascode_bias_l_um"], d="vc", g="vc", s=SUPPLY)]
    return devices


def _sinks(size):
    """nfet units on vn: its diode, the amplifier's tail and the sinks of the bias diodes."""
    unit = dict(w=size["sink_w_um"], l=size["sink_l_um"], nf=size["sink_fingers"])
    return [_nfet("MND", d="vn", g="vn", s=GROUND, **unit),
            _nfet("MT", size["tail_w_um"], size["sink_l_um"], d="tail", g="vn", s=GROUND, nf=size["tail_fingers"]),
            _nfet("MNC", d="vc", g="vn", s=GROUND, **unit),
            _nfet("MNW", d="vw", g="vn", s=GROUND, **unit),
            _nfet("MNX", d="vcw", g="vn", s=GROUND, **unit)]


def _amplifier(size):
    # b drives the diode side, so that vg rises, and the core current falls, as b rises above a
    pair = dict(w=size["pair_w_um"], l=size["pair_l_um"], nf=size["pair_fingers"])
    load = (size["load_w_um"], size["load_l_um"])
    cascode = (size["load_cascode_w_um"], size["cascode_l_um"])
    # the load's sources sit at the units' drain voltage under cascodes on vc, so that vd1
    # lies where vg must be
    return [_nfet("MI1", d="vd1", g="inb", s="tail", **pair),
            _nfet("MI2", d="vg", g="ina", s="tail", **pair),
            _pfet("ML1", *load, d="pl1", g="vd1", s=SUPPLY),
            _pfet("ML2", *load, d="pl2", g="vd1", s=SUPPLY),
            _pfet("MCL1", *cascode, d="vd1", g="vc", s="pl1"),
            _pfet("MCL2", *cascode, d="vg", g="vc", s="pl2")]


def _weak_family(size):
    """The ibias mirror in weak inversion, so that its cascoded output keeps saturation under
    cc_mirror's vb2."""
    finger, cascode = size["weak_finger_w_um"], size["weak_cascode_finger_w_um"]
    diode, output = size["weak_diode_fingers"], size["weak_output_fingers"]
    length, cascode_l = size["weak_l_um"], size["weak_cascode_l_um"]
    return [_pfet("MWD", diode * finger, length, d="wd", g="vw", s=SUPPLY, nf=diode),
            _pfet("MCWD", diode * cascode, cascode_l, d="vw", g="vcw", s="wd", nf=diode),
            _pfet("MWO", output * finger, length, d="wo", g="vw", s=SUPPLY, nf=output),
            _pfet("MCWO", output * cascode, cascode_l, d="ibias", g="vcw", s="wo", nf=output),
            _pfet("MPX", size["weak_bias_w_um"], size["weak_bias_l_um"], d="vcw", g="vcw", s=SUPPLY)]


def _start_up(size):
    """A pair in weak inversion with its e8 side start_ratio times wider compares the drop across
    R1, which is Q8's emitter current times R1, with n VT ln start_ratio. Below it, kick pulls the
    cascode bias vc down, because the cascodes block the units while vn, which biases vc, carries
    no current, and draws a multiple of the always-on current from vg. The limited pull lets vg
    come down from vdda no faster than the comparator can release it near the working point."""
    stack = size["start_bias_stack"]
    nets = [SUPPLY] + [f"sb{index}" for index in range(1, stack)] + ["vsb"]
    bias = (size["start_bias_w_um"], size["start_bias_l_um"])
    devices = [_pfet(f"MB{index}", *bias, d=nets[index + 1], g=GROUND, s=nets[index]) for index in range(stack)]
    sink = (size["start_sink_w_um"], size["start_sink_l_um"])
    pair = (size["start_pair_w_um"], size["start_pair_l_um"])
    load = (size["start_load_w_um"], size["start_load_l_um"])
    devices += [_nfet("MNB", *sink, d="vsb", g="vsb", s=GROUND),
                _nfet("MST", *sink, d="stail", g="vsb", s=GROUND),
                _nfet("MS2", *pair, d="sd", g="b", s="stail")]
    devices += [_nfet(f"MS1{chr(ord('a') + index)}", *pair, d="sx", g="e8", s="stail")
                for index in range(size["start_ratio"])]

    # A weak sink on sx, a stack of long devices that draws a few % of the tail, holds the start-up
    # on while the pair's gates sit near vss and both sides carry only leakage. At the working
    # point the load's copy must outweigh it and the e8 side together: one long device that drew
    # about a quarter of the tail left kick half on in a mismatch sample at tt_27 (Calibration in
    # doc/reference.md).
    pull = size["start_pull_stack"]
    chain = ["sx"] + [f"sp{index}" for index in range(1, pull)] + [GROUND]
    devices += [_nfet(f"MSP{index}", size["start_pull_w_um"], size["start_pull_l_um"], d=chain[index], g="vsb",
                      s=chain[index + 1]) for index in range(pull)]
    devices += [_pfet("MLS2", *load, d="sd", g="sd", s=SUPPLY),
                _pfet("MLS1", *load, d="sx", g="sd", s=SUPPLY),
                _pfet("MKP", size["start_kick_w_um"], size["start_kick_l_um"], d="kick", g="sx", s=SUPPLY),
                _nfet("MKN", *sink, d="kick", g="vsb", s=GROUND),
                _nfet("MNI", size["inject_w_um"], size["inject_l_um"], d="vg", g="kick", s="ki"),
                _nfet("MNL", size["inject_sink_w_um"], size["inject_sink_l_um"], d="ki", g="vsb", s=GROUND),
                _nfet("MNJ", size["inject_w_um"], size["inject_l_um"], d="vc", g="kick", s=GROUND)]
    return devices


def describe(design):
    size = design.values["ref80u"]
    check(size)
    segments = design["trim.segments"]
    gates = {f"trim_n{bit}": f"trim_n{bit}" for bit in range(segments)}
    ground = {GROUND: GROUND}
    instances = [Instance("q", PNP_GROUP, {"e1": "a", "e8": "e8", **ground}),
                 Instance("r1", R1_LADDER, {"top": "b", "bottom": "e8", **gates, **ground}),
                 Instance("r2a", R2_LADDER, {"top": "a", "bottom": GROUND, **gates, **ground}),
                 Instance("r2b", R2_LADDER, {"top": "b", "bottom": GROUND, **gates, **ground})]
    # the trim inverters are devices of the block's own rows, at the logic cells' sizes
    logic = design.values["logic"]
    trims = []
    for bit in range(segments):
        trims += [_nfet(f"MTN{bit}", logic["nfet_w_um"], logic["length_um"], d=f"trim_n{bit}", g=f"trim{bit}", s=GROUND),
                  _pfet(f"MTP{bit}", logic["pfet_w_um"], logic["length_um"], d=f"trim_n{bit}", g=f"trim{bit}", s=SUPPLY)]

    # the amplifier's gates sit behind a unit each, so that a testbench can set an offset across one
    unit = (("W", design["trim.unit_w_um"]), ("L", design["trim.unit_l_um"]))
    passives = [Passive("RINA", RESISTOR, (("M", "ina"), ("P", "a"), ("B", GROUND)), unit),
                Passive("RINB", RESISTOR, (("M", "inb"), ("P", "b"), ("B", GROUND)), unit)]
    for index in range(size["caps"]):
        passives.append(Passive(f"C{index}", MIM, (("c0", "vg"), ("c1", SUPPLY)),
                                (("W", size["cap_w_um"]), ("L", size["cap_l_um"]))))

    devices = _main_family(size) + _sinks(size) + _amplifier(size) + _weak_family(size) + _start_up(size) + trims
    return Cell(NAME, ports(segments), devices, instances=instances, passives=passives, grid=SCHEMATIC_COLUMNS)


def layout(design, layouts):
    """The top cell and the rows and passives it places; layouts holds the drawn parts."""
    return block.layout(describe(design), layouts, SUPPLY)
