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


def group(path):
    """Budget group of a noise source from its instance path."""
    if path == ["rshot"]:
        return "leakage_reset"
    if len(path) < 2 or path[0] not in ("xcsa", "xshaper"):
        return "rest"
    block, device = path[0], path[1]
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


def budget(contributions, total):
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
        power[group(source_path(name))] += value
    if abs(sum(power.values()) / total - 1) > AGREEMENT:
        raise MeasurementError(f"contributions add up to {sum(power.values()):g}, not to the total of {total:g}")
    return power
