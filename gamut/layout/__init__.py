from .array import device_array
from .block import Block
from .capacitor import mos_capacitor
from .chain import device_chain
from .errors import LayoutError
from .kit import DEVICES, Unit, device
from .mirror import current_mirror
from .pattern import common_centroid
from .resistor import poly_resistor
from .ring import guard_ring
from .route import spines
from .script import magic_script, run_magic

__all__ = ["Block", "DEVICES", "LayoutError", "Unit", "common_centroid", "current_mirror", "device",
           "device_array", "device_chain", "guard_ring", "magic_script", "mos_capacitor", "poly_resistor",
           "run_magic", "spines"]
