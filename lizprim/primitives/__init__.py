from .mos import Mos
from .ring import Ring
from .switch import Switch

KINDS = {"mos": Mos, "switch": Switch, "ring": Ring}
