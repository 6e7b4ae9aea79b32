import math

from quill_sizer import netlist
from quill_sizer.avc import FINGER, LEAK_STACK, Design
from quill_sizer.passives import RESISTOR_WIDTH

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
RESISTOR = "sky130_fd_pr__res_xhigh_po"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"


# The model of each instance that the tool predicts
MODELS = {name: NFET for name in ("xdiode", "xwide", "xsense", "xkick", "xm1", "xreplica")}
MODELS.update({name: PFET for name in ("xmirror", "xreturn", "xoutput", "xleak1", "xleak2", "xleak3", "xleak4")})
MODELS.update({name: RESISTOR for name in ("xreference", "xrbias", "xload", "xrfilter", "xrout")})


class DesignError(Exception):
    pass


def _number(value):
    return f"{value:.6g}"


def _fet(name, nodes, model, length, fingers=1):
    line = f"{name} {nodes} {model} w={_number(FINGER)} l={_number(length)}"
    return line + (f" m={fingers}" if fingers != 1 else "")


def _resistor(name, nodes, length):
    return f"{name} {nodes} vss {RESISTOR} w={_number(RESISTOR_WIDTH)} l={_number(length)}"


def _capacitor(name, nodes, side, count=1):
    line = f"{name} {nodes} {CAPACITOR} w={_number(side)} l={_number(side)}"
    return line + (f" m={count}" if count != 1 else "")


def text(design, source):
    d = design
    lines = [
        f"* Detector, written by quill-sizer size detector from {source}. Do not edit: size again.",
        "",
        ".subckt bias vdd vss ibias",
        "",
        "* BETA MULTIPLIER",
        _fet("xdiode", "ng ng vss vss", NFET, d.unit_length),
        _fet("xwide", "pg ng source vss", NFET, d.unit_length, d.reference_ratio),
        f"xreference source vss vss {RESISTOR} w={_number(RESISTOR_WIDTH)} l={_number(d.reference_length)}",
        _fet("xmirror", "pg pg vdd vdd", PFET, d.mirror_length, d.mirror_fingers),
        _fet("xreturn", "ng pg vdd vdd", PFET, d.mirror_length, d.mirror_fingers),
        _fet("xoutput", "ibias pg vdd vdd", PFET, d.mirror_length, d.output_fingers),
        "",
        "* START-UP",
    ]
    above = "vdd"
    for index in range(1, LEAK_STACK + 1):
        below = "start" if index == LEAK_STACK else f"leak{index}"
        lines.append(_fet(f"xleak{index}", f"{below} vss {above} vdd", PFET, d.leak_length))
        above = below
    lines += [
        _fet("xsense", "start ng vss vss", NFET, d.sense_length, d.sense_fingers),
        _fet("xkick", "pg start vss vss", NFET, d.kick_length),
        ".ends",
        "",
        ".subckt avc vdd vss in ibias avc_out",
        "",
        "* BIAS AND COUPLING",
        _fet("xreplica", "ibias ibias vss vss", NFET, d.m1_length, d.replica_fingers),
        _capacitor("xcbias", "ibias vss", d.bias_cap_side),
        _resistor("xrbias", "ibias gate", d.bias_resistor_length),
        _capacitor("xcouple", "gate in", d.couple_side, d.couple_count),
        "",
        "* SQUARE-LAW DEVICE AND LOAD",
        _fet("xm1", "drain gate vss vss", NFET, d.m1_length, d.m1_fingers),
        _resistor("xload", "vdd drain", d.load_length),
        _capacitor("xcdrain", "drain vss", d.drain_cap_side, d.drain_cap_count),
        "",
        "* FILTER",
        _resistor("xrfilter", "drain filter", d.filter_length),
        _capacitor("xcfilter", "filter vss", d.filter_cap_side),
        _resistor("xrout", "filter avc_out", d.filter_length),
        _capacitor("xcout", "avc_out vss", d.filter_cap_side),
        ".ends",
        "",
        ".subckt detector vdd vss in avc_out",
        "xbias vdd vss ibias bias",
        "xavc vdd vss in ibias avc_out avc",
        ".ends",
    ]
    return "\n".join(lines) + "\n"


# READING A SIZED NETLIST BACK

def read(path):
    """The design parameters of a detector netlist, so that a netlist can be predicted as it stands."""
    try:
        subcircuits = {subcircuit.name: subcircuit for subcircuit in netlist.read(path)}
    except ValueError as error:
        raise DesignError(str(error)) from None
    for name in ("bias", "avc"):
        if name not in subcircuits:
            raise DesignError(f"{path}: no subcircuit {name}")
    bias, avc = subcircuits["bias"], subcircuits["avc"]

    def instance(subcircuit, name):
        try:
            return subcircuit.instance(name)
        except KeyError:
            raise DesignError(f"{path}: {subcircuit.name} has no {name}") from None

    def size(subcircuit, name, key, width=None):
        found = instance(subcircuit, name)
        if found.target != MODELS[name]:
            raise DesignError(f"{path}: {subcircuit.name} {name} is a {found.target}, where the tool predicts "
                              f"a {MODELS[name]}")
        for needed in ("w", key) if width is not None else (key,):
            if needed not in found.params:
                raise DesignError(f"{path}: {subcircuit.name} {name} has no {needed}")
        if width is not None and abs(found.params["w"] - width) > 1e-9:
            raise DesignError(f"{path}: {subcircuit.name} {name} has w={found.params['w']:g}, "
                              f"where the tool predicts only w={width:g}")
        return float(found.params[key])

    def fingers(subcircuit, name):
        return instance(subcircuit, name).m

    def square(subcircuit, name):
        found = instance(subcircuit, name)
        if found.target != CAPACITOR:
            raise DesignError(f"{path}: {subcircuit.name} {name} is a {found.target}, where the tool predicts "
                              f"a {CAPACITOR}")
        if abs(found.params.get("w", 0) - found.params.get("l", -1)) > 1e-9:
            raise DesignError(f"{path}: {subcircuit.name} {name} is not square")
        return float(found.params["w"])

    for subcircuit, first, others in ((bias, "xdiode", ("xwide",)),
                                      (bias, "xmirror", ("xreturn", "xoutput")),
                                      (avc, "xm1", ("xreplica",))):
        for other in others:
            if abs(size(subcircuit, other, "l", FINGER) - size(subcircuit, first, "l", FINGER)) > 1e-9:
                raise DesignError(f"{path}: {subcircuit.name} {other} differs in length from {first}")
    if fingers(bias, "xreturn") != fingers(bias, "xmirror"):
        raise DesignError(f"{path}: bias xreturn and xmirror differ in fingers")

    leak_lengths = {size(bias, f"xleak{index}", "l", FINGER) for index in range(1, LEAK_STACK + 1)}
    if len(leak_lengths) != 1:
        raise DesignError(f"{path}: the start-up stack has unequal lengths")
    filter_lengths = {size(avc, name, "l", RESISTOR_WIDTH) for name in ("xrfilter", "xrout")}
    filter_sides = {square(avc, name) for name in ("xcfilter", "xcout")}
    if len(filter_lengths) != 1 or len(filter_sides) != 1:
        raise DesignError(f"{path}: the two filter sections differ")

    design = Design(
        unit_length=size(bias, "xdiode", "l", FINGER),
        reference_ratio=fingers(bias, "xwide"),
        reference_length=size(bias, "xreference", "l", RESISTOR_WIDTH),
        mirror_length=size(bias, "xmirror", "l", FINGER),
        mirror_fingers=fingers(bias, "xmirror"),
        output_fingers=fingers(bias, "xoutput"),
        leak_length=leak_lengths.pop(),
        sense_fingers=fingers(bias, "xsense"),
        sense_length=size(bias, "xsense", "l", FINGER),
        kick_length=size(bias, "xkick", "l", FINGER),
        m1_length=size(avc, "xm1", "l", FINGER),
        m1_fingers=fingers(avc, "xm1"),
        replica_fingers=fingers(avc, "xreplica"),
        bias_cap_side=square(avc, "xcbias"),
        bias_resistor_length=size(avc, "xrbias", "l", RESISTOR_WIDTH),
        couple_side=square(avc, "xcouple"),
        couple_count=fingers(avc, "xcouple"),
        load_length=size(avc, "xload", "l", RESISTOR_WIDTH),
        drain_cap_side=square(avc, "xcdrain"),
        drain_cap_count=fingers(avc, "xcdrain"),
        filter_length=filter_lengths.pop(),
        filter_cap_side=filter_sides.pop(),
    )
    _same_as_written(path, subcircuits, design)
    return design


def _same_as_written(path, found, design):
    """Refuse a netlist that differs from the one the tool writes for its design in anything but
    comments and the precision of its numbers, so that the check predicts the circuit that is laid out."""
    written = {subcircuit.name: subcircuit for subcircuit in netlist.parse(text(design, ""))}
    for subcircuit in found.values():
        where = f"{path}:{subcircuit.line}"
        if subcircuit.name not in written:
            raise DesignError(f"{where}: subcircuit {subcircuit.name} is not one that the tool writes")
        expected = written[subcircuit.name]
        if subcircuit.ports != expected.ports:
            raise DesignError(f"{where}: subcircuit {subcircuit.name} has ports {' '.join(subcircuit.ports)}, "
                              f"where the tool writes {' '.join(expected.ports)}")
        names = {instance.name for instance in expected.instances}
        for instance in subcircuit.instances:
            where = f"{path}:{instance.line}: {subcircuit.name} {instance.name}"
            if instance.name not in names:
                raise DesignError(f"{where} is not a device that the tool predicts")
            model = expected.instance(instance.name)
            if instance.target != model.target:
                raise DesignError(f"{where} is a {instance.target}, where the tool writes a {model.target}")
            if instance.nodes != model.nodes:
                raise DesignError(f"{where} connects {' '.join(instance.nodes)}, where the tool writes "
                                  f"{' '.join(model.nodes)}")
            for key in instance.params:
                if key not in model.params:
                    raise DesignError(f"{where} sets {key}, which the tool does not write")
            for key, value in model.params.items():
                if key not in instance.params:
                    raise DesignError(f"{where} has no {key}")
                if not math.isclose(instance.params[key], value, rel_tol=1e-6):
                    raise DesignError(f"{where} has {key}={instance.params[key]:g}, where the tool writes "
                                      f"{key}={value:g}")
            if instance.m != model.m:
                raise DesignError(f"{where} has m={instance.m}, where the tool writes m={model.m}")
