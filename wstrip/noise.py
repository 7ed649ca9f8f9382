"""ENC budget groups from ngspice's per-device noise contributions."""
import bisect
import re

from .measure import MeasurementError

GROUPS = ("leakage_reset", "input", "csa_bias_cr_amp", "gm_d", "gm_i_gm_f", "rest")
PREFIX = "onoise_total_"
# the contributions must add up to the total this closely
AGREEMENT = 0.02


def source_path(name):
    """Instance path below the bench of one integrated contribution.

    onoise_total_n.xdut.xcsa.xmf.nsg13_lv_nmos_flicker gives ['xcsa', 'xmf'], and a
    top-level element such as onoise_total_rshot_thermal gives ['rshot'].
    """
    if not name.startswith(PREFIX) or len(name) == len(PREFIX):
        raise MeasurementError(f"{name!r} is not a noise contribution")
    text = name[len(PREFIX):]
    if "xdut." not in text:
        return [text.split("_")[0]]
    path = text.split("xdut.", 1)[1].split(".")[:-1]
    if not path:
        raise MeasurementError(f"{name!r} names no device")
    return path


def group(path, extracted=None):
    """Budget group of a noise source from its instance path.

    `extracted` maps (block, device) of an extracted block to its group (extracted_groups).
    """
    if path == ["rshot"]:
        return "leakage_reset"
    if len(path) < 2 or path[0] not in ("xcsa", "xshaper"):
        return "rest"
    block, device = path[0], path[1]
    if extracted is not None and (block, device) in extracted:
        return extracted[(block, device)]
    if block == "xcsa":
        if device == "xmf" or re.fullmatch(r"xmz\d+", device):
            return "leakage_reset"
        if re.fullmatch(r"xmi\d+", device):
            return "input"
        return "csa_bias_cr_amp"
    if device.startswith("xota"):
        return "csa_bias_cr_amp"
    if device.startswith("xgmd"):
        return "gm_d"
    if device.startswith(("xgmi", "xgmf")):
        return "gm_i_gm_f"
    return "rest"


def leaves(names):
    """The contributions that are not a device's sum of others.

    ngspice lists a device's total (onoise_total_rshot, or a subcircuit device's name with a
    trailing space) beside its parts (onoise_total_rshot_thermal), so a name that starts
    another one and an underscore is left out.
    """
    ordered = sorted(set(names))

    def has_parts(name):
        stem = name.rstrip() + "_"
        at = bisect.bisect_left(ordered, stem)
        return at < len(ordered) and ordered[at].startswith(stem)

    return [name for name in ordered if not has_parts(name)]


def extracted_groups(netlist):
    """Budget groups of the devices of an extracted csa and shaper, from the nets they join.

    An extracted block is flat and its devices are numbered, but its nets keep the schematic's
    names (xota/A as xota_A) where LVS could give them one. In the CSA a PMOS gated by IN is the
    input device, and an NMOS from OUT to IN or IPZ is Mf or a copy. In the shaper the devices
    joined by a unit's own nets form one piece: a piece on xota_ nets is the CR-stage amplifier,
    and the identical gm units, whose own nets LVS leaves unnamed (net_...), are told apart by
    the shaper nets they reach, V1 and IPZ for gm_d and SHOUT for gm_i and gm_f.
    """
    subcircuits = {line.split()[1].lower() for line in netlist.splitlines()
                   if line.lower().startswith(".subckt ") and len(line.split()) > 1}
    devices = []
    block = None
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            block = {"csa": "xcsa", "shaper": "xshaper"}.get(words[1].lower())
            continue
        if words[0].lower() == ".ends":
            block = None
            continue
        if block is None or not words[0].lower().startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) < 2:
            raise MeasurementError(f"unparsed device line: {line!r}")
        model, nodes = nodes[-1].lower(), nodes[:-1]
        if model not in subcircuits:
            devices.append((block, words[0].lower(), model, nodes))

    groups = {}
    for block, device, model, nodes in devices:
        if block == "xcsa":
            kind = "csa_bias_cr_amp"
            if "pmos" in model and len(nodes) == 4 and nodes[1] == "IN" and "VDD" in (nodes[0], nodes[2]):
                kind = "input"
            elif "nmos" in model and len(nodes) == 4 and {nodes[0], nodes[2]} in ({"OUT", "IN"}, {"OUT", "IPZ"}):
                kind = "leakage_reset"
            groups[(block, device)] = kind

    # shaper pieces joined through the units' own nets
    shaper = [(device, nodes) for block, device, _, nodes in devices if block == "xshaper"]
    own = lambda node: re.match(r"(net_|xgm|xota_)", node, re.IGNORECASE) is not None
    parent = {device: device for device, _ in shaper}

    def root(device):
        while parent[device] != device:
            parent[device] = parent[parent[device]]
            device = parent[device]
        return device

    first = {}
    for device, nodes in shaper:
        for node in nodes:
            if own(node):
                parent[root(device)] = root(first.setdefault(node, device))
    reach = {}
    for device, nodes in shaper:
        reach.setdefault(root(device), set()).update(nodes)
    for device, _ in shaper:
        nets = reach[root(device)]
        if not any(own(node) for node in nets):
            kind = "rest"
        elif any(node.lower().startswith("xota_") for node in nets):
            kind = "csa_bias_cr_amp"
        elif "IPZ" in nets and any(node.lower() == "v1" for node in nets):
            kind = "gm_d"
        elif "SHOUT" in nets:
            kind = "gm_i_gm_f"
        else:
            kind = "rest"
        groups[("xshaper", device)] = kind
    return groups


def budget(contributions, total, extracted=None):
    """Squared noise of each group from {contribution name: squared noise}.

    The contributions must add up to the total, so that no source is lost or counted twice.
    """
    if not contributions:
        raise MeasurementError("no noise contributions")
    if not total > 0:
        raise MeasurementError("total noise must be positive")
    power = dict.fromkeys(GROUPS, 0.0)
    for name in leaves(contributions):
        value = contributions[name]
        if not value >= 0:
            raise MeasurementError(f"{name}: negative or missing noise {value!r}")
        power[group(source_path(name), extracted)] += value
    if abs(sum(power.values()) / total - 1) > AGREEMENT:
        raise MeasurementError(f"contributions add up to {sum(power.values()):g}, not to the total of {total:g}")
    return power
