from ..devices import DeviceError

TRACK = 0.30
TRACK_SPACE = 0.30
SEGMENT_GAP = 0.42
RING_GAP = 0.50
KINDS = ("nmos", "pmos")
RING_KINDS = ("nmos", "pmos", "substrate")
BULK = {"nmos": "vss", "pmos": "vdd"}
# the n+ rings keep the width that NBL.a sets for the kit's ntap1, so that an ntap1 can stand in for a ring side
NTAP_WIDTH = 1.0


class PrimitiveError(ValueError):
    pass


def check_kind(kind, kinds=KINDS, what="kind"):
    if kind not in kinds:
        raise PrimitiveError(f"{what} {kind!r} is not {', '.join(kinds[:-1])} or {kinds[-1]}")


def check_width(drawing, width, tap="p"):
    least = drawing.rule("Cnt_a") + 2 * drawing.rule("Cnt_c")
    if width < least - 1e-9:
        raise PrimitiveError(f"ring width {width} um is below {least:.2f} um, one contact with its enclosure")
    if tap == "n" and width < NTAP_WIDTH - 1e-9:
        raise PrimitiveError(f"n+ ring width {width} um is below {NTAP_WIDTH} um, the width of an ntap1")
    if not drawing.kit.on_grid(width):
        raise PrimitiveError(f"ring width {width} um is off the {drawing.kit.grid} um grid")


def check_fingers(fingers):
    if not isinstance(fingers, int) or fingers < 1:
        raise DeviceError(f"finger count {fingers!r} is not a whole number of at least 1")


def check_positive(kit, value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise PrimitiveError(f"{what} {value!r} is not a positive size in um")
    if not kit.on_grid(value):
        raise PrimitiveError(f"{what} {value} um is off the {kit.grid} um grid")


def check_dummies(dummies, least=1):
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < least:
        if least == 0:
            raise PrimitiveError(f"{dummies!r} dummies: the count of dummies at each end is a whole number")
        raise PrimitiveError(f"{dummies!r} dummies: a row needs at least one dummy at each end")


def guard_width(drawing, kind, ring=None):
    """The width of a device row's guard ring: the one given, or 0.5 um of p+ around NMOS and an ntap1's width
    of n+ around PMOS, checked against the tap's rules."""
    tap = "p" if kind == "nmos" else "n"
    if ring is None:
        ring = 0.5 if tap == "p" else NTAP_WIDTH
    check_width(drawing, ring, tap)
    return ring
