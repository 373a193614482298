from .base import KINDS, PrimitiveError
from .capacitors import capacitor_array
from .matched import matched_rows
from .mirrors import cascoded_mirror
from .pairs import common_centroid_pair
from .resistors import segmented_resistor
from .rings import guard_ring, guarded_device
from .switches import transmission_gate

__all__ = ["KINDS", "PrimitiveError", "capacitor_array", "cascoded_mirror", "common_centroid_pair", "guard_ring", "guarded_device", "matched_rows",
           "segmented_resistor", "transmission_gate"]
