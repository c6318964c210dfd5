from .centroid import Centroid
from .mim import Mim
from .mirror import Mirror
from .mos import Mos
from .ring import Ring
from .shared import Shared
from .switch import Switch

KINDS = {"mos": Mos, "switch": Switch, "ring": Ring, "mirror": Mirror, "centroid": Centroid, "mim": Mim}

# A group holds other primitives, which the random draw over KINDS has no table for
GROUPS = {"shared": Shared}
