from .array import device_array
from .block import Block
from .errors import LayoutError
from .kit import DEVICES, Unit, device
from .mirror import current_mirror
from .pattern import common_centroid
from .ring import guard_ring
from .route import spines
from .script import magic_script, run_magic

__all__ = ["Block", "DEVICES", "LayoutError", "Unit", "common_centroid", "current_mirror", "device",
           "device_array", "guard_ring", "magic_script", "run_magic", "spines"]
