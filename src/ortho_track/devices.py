from dataclasses import dataclass

from .kit import KitError

MOS = {
    "nmos": {"pcell": "nmosHV", "model": "sg13_hv_nmos", "rules": "nmosHV"},
    "pmos": {"pcell": "pmosHV", "model": "sg13_hv_pmos", "rules": "pmosHV"},
}

# IHP's PCells draw fingers of this width or more correctly at any grid step
FINGER_FREE_WIDTH = 0.3
FINGER_STEP = 0.01


class DeviceError(ValueError):
    pass


def fmt(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return f"{text}u"


@dataclass
class MosSize:
    kind: str
    w: float
    l: float
    ng: int = 1

    @property
    def finger(self):
        return self.w / self.ng

    @property
    def model(self):
        return MOS[self.kind]["model"]

    def params(self):
        return {"w": fmt(self.w), "l": fmt(self.l), "ng": str(self.ng)}

    def spice(self):
        return f"w={fmt(self.w)} l={fmt(self.l)} ng={self.ng}"


def check_mos(kit, kind, w, l, ng=1):
    if kind not in MOS:
        raise DeviceError(f"device kind {kind!r} is not nmos or pmos")
    if not isinstance(ng, int) or ng < 1:
        raise DeviceError(f"finger count {ng!r} is not a whole number of at least 1")
    prefix = MOS[kind]["rules"]
    try:
        min_w, min_l = kit.rule(f"{prefix}_minW"), kit.rule(f"{prefix}_minL")
        max_w, max_l = kit.rule(f"{prefix}_maxW"), kit.rule(f"{prefix}_maxL")
    except KitError as error:
        raise DeviceError(str(error)) from error
    finger = w / ng
    steps = finger / FINGER_STEP
    if finger < FINGER_FREE_WIDTH and abs(steps - round(steps)) > 1e-6:
        raise DeviceError(f"finger width {finger:.4g} um is under {FINGER_FREE_WIDTH} um and not a multiple of 10 nm; "
                          f"the kit's PCell draws it without contacts")
    if not kit.on_grid(w) or not kit.on_grid(l) or not kit.on_grid(finger):
        raise DeviceError(f"W {w} um, L {l} um or finger {finger:.4g} um is off the {kit.grid} um grid")
    if l < min_l - 1e-9:
        raise DeviceError(f"L {l} um is below the kit's minimum of {min_l} um for {MOS[kind]['model']}")
    if l > max_l + 1e-9:
        raise DeviceError(f"L {l} um is above the kit's maximum of {max_l} um for {MOS[kind]['model']}")
    if finger < min_w - 1e-9:
        raise DeviceError(f"W {finger:.4g} um a finger is below the kit's minimum of {min_w} um for {MOS[kind]['model']}")
    if finger > max_w + 1e-9:
        raise DeviceError(f"W {finger:.4g} um a finger is above the kit's maximum of {max_w} um for {MOS[kind]['model']}")
    return MosSize(kind, w, l, ng)


def place_mos(drawing, kind, w, l, ng=1):
    size = check_mos(drawing.kit, kind, w, l, ng)
    return size, drawing.pcell(MOS[kind]["pcell"], size.params())
