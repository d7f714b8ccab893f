"""The two-stage Miller amplifier of Electronics II, Unit 5: Multistage Amplifiers.

Zeros and poles are roots in s, in rad/s. The zero of the notes' numerator Gm1 (Gm2 - s Cc)
lies at s = +Gm2/Cc in the right half plane, so `zero` returns a positive number there and a
negative one once Rz exceeds 1/Gm2. The poles of a stable amplifier come out negative, at
-omega_P1 and -omega_P2, while the notes' approximations omega_P1 and omega_P2 are positive.
"""
import sympy

from naspole.equations.values import EquationError, given, positive

s = sympy.Symbol("s")


def parallel(a, b):
    a, b = positive("resistance", a), positive("resistance", b)
    return a * b / (a + b)


def stage_gain(gm, ro_a, ro_b):
    """A1 = -gm1 (ro2 || ro4) and A2 = -gm6 (ro6 || ro7), from "Two-stage MOS operational amplifier"."""
    return -positive("gm", gm) * parallel(ro_a, ro_b)


def nulling_resistor(Rz):
    return not_negative("Rz", Rz)


def response(Gm1, Gm2, R1, R2, C1, C2, Cc, Rz=0):
    """Vo/Vid from the two nodal equations of "Two-stage operational amplifier: frequency response".

    An Rz in series with Cc replaces s Cc by the admittance of the pair, which adds a third pole.
    The dictionary holds the transfer function with a denominator that is 1 at s = 0, the roots
    of its numerator and denominator, and the notes' closed forms beside them.
    """
    Gm1, Gm2 = positive("Gm1", Gm1), positive("Gm2", Gm2)
    R1, R2 = positive("R1", R1), positive("R2", R2)
    C1, C2, Cc = positive("C1", C1), positive("C2", C2), positive("Cc", Cc)
    Rz = nulling_resistor(Rz)
    Yc = s * Cc / (1 + s * Cc * Rz)

    # nodal equations with Vid = 1
    Vi2, Vo = sympy.Dummy("Vi2"), sympy.Dummy("Vo")
    solution = sympy.solve(
        [Gm1 + Vi2 / R1 + s * C1 * Vi2 + Yc * (Vi2 - Vo), Gm2 * Vi2 + Vo / R2 + s * C2 * Vo + Yc * (Vo - Vi2)],
        [Vi2, Vo],
        dict=True,
    )[0]
    numerator, denominator = sympy.fraction(sympy.cancel(sympy.together(solution[Vo])))
    constant = denominator.subs(s, 0)
    numerator = sympy.expand(numerator / constant)
    denominator = sympy.expand(denominator / constant)

    return {
        "transfer": sympy.collect(numerator, s) / sympy.collect(denominator, s),
        "zeros": roots(numerator),
        "poles": roots(denominator),
        "zero": zero(Gm2, Cc, Rz),
        "omega_t": omega_t(Gm1, Cc),
        "omega_p1": omega_p1(R1, R2, Gm2, Cc),
        "omega_p1_full": omega_p1_full(R1, R2, C1, C2, Gm2, Cc),
        "omega_p2": omega_p2(C1, C2, Gm2, Cc),
    }


# The small-signal network of the OTA. Each MOS device is a two-port from its gate and drain to
# its source, with its bulk on the source or on AC ground. None is AC ground (vss). The supply vdd
# and the input inp come last, so a bench that holds both at AC ground drops the last two rows and
# columns and keeps the network of the loop bench as it was.
NODES = ("tail", "mirror", "n1", "cap", "out", "pbias", "nbias", "rb", "inn", "vdd", "inp")
SOURCES = ("vdd", "inp")
TERMINALS = {
    "M1": ("inn", "mirror", "tail"), "M2": ("inp", "n1", "tail"),
    "M3": ("mirror", "mirror", None), "M4": ("mirror", "n1", None),
    "M5": ("pbias", "tail", "vdd"), "M6": ("n1", "out", None), "M7": ("pbias", "out", "vdd"),
    "M12": ("nbias", "pbias", "rb"), "M13": ("nbias", "nbias", None),
    "M14": ("pbias", "pbias", "vdd"), "M15": ("pbias", "nbias", "vdd"),
}
# M12 alone has its bulk on vss while its source sits on RB.
BULK_ON_GROUND = ("M12",)
TWO_PORT = ("gm", "gds", "Cgg", "Cgd", "Cdg", "Cdd")


def ota_nodes(devices, Cc, Rz, RB, CL, Cb=None):
    """The nodal equations (G + s C) v = i of the OTA's small-signal network over NODES.

    Each device's gate current is s (Cgg vgs - Cgd vds) and its drain current is
    (gm - s Cdg) vgs + (gds + s Cdd) vds, the source taking the rest. Cdg is the transcapacitance
    of the drain's charge, which the notes' model of "Two-stage operational amplifier: frequency
    response" leaves out. In saturation it is far above Cgd and delays the drain current of M1,
    M4, M6 and M7. The capacitances include the overlaps and the drain junction. Rz sits between
    `cap` and out and Cc between n1 and `cap`. The equations have no source, so a bench adds its
    own, and `inn` is a node of its own, as in the loop bench before its probe joins it to out.
    vdd and inp are nodes too, which a bench drives or holds at AC ground. An optional bypass
    capacitor Cb sits between pbias and vdd.
    """
    index = {name: k for k, name in enumerate(NODES)}
    G = sympy.zeros(len(NODES))
    C = sympy.zeros(len(NODES))

    def add(matrix, row, column, value):
        if row is not None and column is not None:
            matrix[index[row], index[column]] += value

    def branch(matrix, a, b, value):
        add(matrix, a, a, value)
        add(matrix, b, b, value)
        add(matrix, a, b, -value)
        add(matrix, b, a, -value)

    for name, (gate, drain, source) in TERMINALS.items():
        if name not in devices:
            raise EquationError(f"the small-signal values of {name} are missing")
        values = devices[name]
        gm, gds = positive(f"gm of {name}", values["gm"]), positive(f"gds of {name}", values["gds"])
        Cgg, Cgd, Cdg, Cdd = (not_negative(f"{key} of {name}", values[key]) for key in TWO_PORT[2:])
        # Rows of the gate and the drain, in the columns of gate, drain and source.
        for matrix, (gg, gd, dg, dd) in ((G, (0, 0, gm, gds)), (C, (Cgg, -Cgd, -Cdg, Cdd))):
            for row, (by_gate, by_drain) in ((gate, (gg, gd)), (drain, (dg, dd))):
                add(matrix, row, gate, by_gate)
                add(matrix, row, drain, by_drain)
                add(matrix, row, source, -(by_gate + by_drain))
                add(matrix, source, gate, -by_gate)
                add(matrix, source, drain, -by_drain)
                add(matrix, source, source, by_gate + by_drain)
        if name in BULK_ON_GROUND:
            gmb = not_negative(f"gmb of {name}", values.get("gmb", 0))
            add(G, drain, source, -gmb)
            add(G, source, source, gmb)
    branch(C, "n1", "cap", positive("Cc", Cc))
    branch(G, "cap", "out", 1 / positive("Rz", Rz))
    branch(G, "rb", None, 1 / positive("RB", RB))
    branch(C, "out", None, positive("CL", CL))
    if Cb is not None:
        branch(C, "pbias", "vdd", positive("Cb", Cb))
    return G, C


def not_negative(name, value):
    value = given(name, value)
    if value.is_negative:
        raise EquationError(f"{name} must not be negative, not {value}")
    return value


def roots(polynomial):
    found = sympy.roots(sympy.Poly(polynomial, s))
    return [root for root, count in found.items() for _ in range(count)]


def zero(Gm2, Cc, Rz=0):
    """The root of Gm2 - Yc(s), which is +Gm2/Cc without Rz and moves to infinity at Rz = 1/Gm2."""
    Gm2, Cc, Rz = positive("Gm2", Gm2), positive("Cc", Cc), nulling_resistor(Rz)
    return 1 / (Cc * (1 / Gm2 - Rz))


def omega_t(Gm1, Cc):
    return positive("Gm1", Gm1) / positive("Cc", Cc)


def omega_p1(R1, R2, Gm2, Cc):
    """The dominant pole 1/(R1 Cc Gm2 R2)."""
    return 1 / (positive("R1", R1) * positive("Cc", Cc) * positive("Gm2", Gm2) * positive("R2", R2))


def omega_p1_full(R1, R2, C1, C2, Gm2, Cc):
    """The dominant pole 1/(R1 [C1 + Cc (1 + Gm2 R2)] + R2 (C2 + Cc))."""
    R1, R2 = positive("R1", R1), positive("R2", R2)
    C1, C2, Cc = positive("C1", C1), positive("C2", C2), positive("Cc", Cc)
    return 1 / (R1 * (C1 + Cc * (1 + positive("Gm2", Gm2) * R2)) + R2 * (C2 + Cc))


def omega_p2(C1, C2, Gm2, Cc):
    """The second pole Gm2 Cc/(C1 C2 + Cc (C1 + C2)), for omega_P2 well above omega_P1."""
    C1, C2, Cc = positive("C1", C1), positive("C2", C2), positive("Cc", Cc)
    return positive("Gm2", Gm2) * Cc / (C1 * C2 + Cc * (C1 + C2))


def input_range(VDD, VSS, VGS1, VGS3, VOV5, Vtp):
    """The input common-mode range (VSS + VGS3 - |Vtp|, VDD - |VOV5| - |VGS1|), VSS being the negative rail."""
    VDD, VSS = given("VDD", VDD), given("VSS", VSS)
    low = VSS + positive("VGS3", VGS3) - sympy.Abs(given("Vtp", Vtp))
    return low, VDD - positive("VOV5", VOV5) - positive("VGS1", VGS1)


def output_range(VDD, VSS, VOV6, VOV7):
    """The output swing (VSS + VOV6, VDD - |VOV7|) that keeps Q6 and Q7 saturated."""
    return given("VSS", VSS) + positive("VOV6", VOV6), given("VDD", VDD) - positive("VOV7", VOV7)
