"""The beta multiplier that biases the OTA, solved on one grid point's tables."""

from dataclasses import dataclass

from naspole.devices import passives
from naspole.devices.lookup import RangeError
from naspole.devices.tables import Device, ModelError, Tables, root


@dataclass
class Bias:
    current: float
    mirrored: float
    vsg14: float
    vgs13: float
    rb: float


def beta_multiplier(devices: dict[str, Device], tables: Tables) -> Bias:
    """The current of the beta multiplier, where VGS13 - VGS12 = I RB on this point's tables.

    M14 is the diode of the PMOS mirror and carries I with M12. M15 copies it into the diode M13,
    at its own drain voltage, and M12 sits on RB with its bulk at vss.
    """
    point = tables.point
    vdd = point.vdd
    m12, m13, m14, m15, rb = (devices[name] for name in ("M12", "M13", "M14", "M15", "RB"))
    try:
        resistance = passives.resistance(tables.passives, point.passives, point.temp, rb.w, rb.l)
    except RangeError as error:
        raise ModelError(f"RB at {point.name}: {error}") from None

    def branches(current):
        vsg14 = tables.diode(m14, current)

        # M15 copies into the diode M13, whose voltage sets M15's own drain voltage. Where M15
        # nears triode a plain iteration rings, so we bisect the copy between its bounds.
        def surplus(mirrored):
            # Past what M13 carries with its gate at vdd, M15 would need a negative drain voltage.
            if mirrored >= ceiling:
                return -mirrored
            return tables.current(m15, vsg14, vdd - tables.diode(m13, mirrored)) - mirrored

        ceiling = tables.current(m13, vdd, vdd)
        low, high = current * 1e-3, min(current * 10, ceiling)
        if not surplus(low) > 0 or not surplus(high) < 0:
            raise ModelError(f"the mirror M15 to M13 has no solution at {current * 1e6:.3g} uA at {point.name}")
        mirrored = root(surplus, low, high, 1e-7 * current)
        return vsg14, mirrored, tables.diode(m13, mirrored)

    def excess(current):
        # Past what M14 carries as a diode at full supply the loop can't hold the current either.
        if current > tables.current(m14, vdd, vdd):
            return -current
        vsg14, _, vgs13 = branches(current)
        source = current * resistance
        drain = vdd - vsg14 - source
        # Past the current at which M12 runs out of drain voltage it can carry nothing.
        if drain <= 0:
            return -current
        return tables.current(m12, vgs13 - source, drain, source) - current

    # The zero-current state also solves the loop, so we search above it, up to the source
    # voltage that the tables' VSB reaches.
    low, high = 0.1e-6, 0.59 / resistance
    if not excess(low) > 0 or not excess(high) < 0:
        raise ModelError(f"the beta multiplier has no operating point between {low * 1e6:g} and "
                           f"{high * 1e6:.3g} uA at {point.name}")
    current = root(excess, low, high, 1e-6 * low)
    vsg14, mirrored, vgs13 = branches(current)
    return Bias(current, mirrored, vsg14, vgs13, resistance)
