import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"

# KINDS
# each kind: (required fields, its ports in order)
KINDS = {
    "nmos": (("finger_width", "length"), ("d", "g", "s", "vss")),
    "pmos": (("finger_width", "length"), ("d", "g", "s", "vdd", "vss")),
    "npn13g2": ((), ("c", "b", "e", "vss")),
    "rppd": (("width", "length", "connection"), ("a", "b", "vss")),
    "cmim": (("side",), ("top", "bot", "vss")),
}
CONNECTIONS = ("series", "parallel")
COMMON = ("name", "kind", "units")

# terminals whose DC current the description must state, in mA
CARRIERS = {"nmos": ("d", "s"), "pmos": ("d", "s"), "npn13g2": ("c", "b", "e"), "rppd": ("a", "b"), "cmim": ()}
ROW_UNITS = 8  # most npn13G2 units a row, so each bar stays short

# kit limits of the unit geometry, in um
MIN_FINGER_WIDTH = 0.15
MIN_GATE_LENGTH = 0.13
MIN_RPPD_WIDTH = 0.5
MIN_RPPD_LENGTH = 0.5
MIN_CMIM_SIDE = 1.145  # Mim.a and the 1.3 um2 least area of MIM.f
MAX_CMIM_SIDE = 75.0


class DescriptionError(ValueError):
    pass


@dataclass(frozen=True)
class Array:
    name: str
    kind: str
    units: int
    finger_width: float = 0.0  # um, one finger of a MOS unit
    length: float = 0.0  # um, MOS gate length or rppd segment length
    width: float = 0.0  # um, rppd segment width
    connection: str = ""  # rppd units in series or parallel
    side: float = 0.0  # um, cmim square side
    current: tuple = ()  # (terminal, mA) pairs

    FINGERS = 2  # MOS fingers a unit, sharing the drain
    DUMMIES = 2  # one at each end of the row, for every kind but cmim

    @property
    def ports(self):
        return KINDS[self.kind][1]

    @property
    def rows(self):
        """Unit counts of each row, from the bottom."""
        if self.kind != "npn13g2":
            return (self.units,)
        count = math.ceil(self.units / ROW_UNITS)
        return tuple(self.units // count + (1 if row < self.units % count else 0) for row in range(count))

    @property
    def dummies(self):
        return 0 if self.kind == "cmim" else self.DUMMIES * len(self.rows)

    def current_of(self, terminal):
        """The stated DC current of a terminal in mA, 0 for one that carries none."""
        return dict(self.current).get(terminal, 0.0)

    @property
    def unit_width(self):
        """Total gate width of one MOS unit, in um."""
        return self.FINGERS * self.finger_width


def _number(entry, key, where):
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DescriptionError(f"{where}: '{key}' must be a number, not {value!r}")
    return float(value)


def parse_array(entry, where="array"):
    if not isinstance(entry, dict):
        raise DescriptionError(f"{where}: an array must be a table, not {entry!r}")
    for key in COMMON:
        if key not in entry:
            raise DescriptionError(f"{where}: missing field '{key}'")
    name, kind = entry["name"], entry["kind"]
    where = f"{where} '{name}'"
    if not isinstance(name, str) or not name.isidentifier() or name != name.lower():
        raise DescriptionError(f"{where}: the name must be a lower-case identifier")
    if kind not in KINDS:
        raise DescriptionError(f"{where}: unknown device kind {kind!r} (known: {', '.join(KINDS)})")
    required = KINDS[kind][0]
    for key in required:
        if key not in entry:
            raise DescriptionError(f"{where}: missing field '{key}' for kind {kind}")
    unknown = set(entry) - set(COMMON) - set(required) - ({"current"} if CARRIERS[kind] else set())
    if unknown:
        raise DescriptionError(f"{where}: unknown field(s) {', '.join(sorted(unknown))} for kind {kind}")
    units = entry["units"]
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise DescriptionError(f"{where}: 'units' must be a whole number of at least 1, not {units!r}")

    fields = {"name": name, "kind": kind, "units": units}
    for key in required:
        fields[key] = entry[key] if key == "connection" else _number(entry, key, where)
    if CARRIERS[kind]:
        fields["current"] = _currents(entry, kind, where)
    array = Array(**fields)
    _check_geometry(array, where)
    return array


def _currents(entry, kind, where):
    if "current" not in entry:
        raise DescriptionError(f"{where}: missing field 'current' (mA of {', '.join(CARRIERS[kind])})")
    table = entry["current"]
    if not isinstance(table, dict):
        raise DescriptionError(f"{where}: 'current' must be a table of terminal = mA, not {table!r}")
    unknown = set(table) - set(CARRIERS[kind])
    if unknown:
        raise DescriptionError(f"{where}: 'current' names {', '.join(sorted(unknown))}, not a current-carrying "
                               f"terminal of kind {kind} ({', '.join(CARRIERS[kind])})")
    pairs = []
    for terminal in CARRIERS[kind]:
        if terminal not in table:
            raise DescriptionError(f"{where}: 'current' does not state terminal '{terminal}'")
        value = _number(table, terminal, f"{where}, current")
        if value < 0:
            raise DescriptionError(f"{where}: current of '{terminal}' is {value:g} mA, below 0")
        pairs.append((terminal, value))
    return tuple(pairs)


def _check_geometry(array, where):
    def at_least(key, least):
        if getattr(array, key) < least:
            raise DescriptionError(f"{where}: '{key}' is {getattr(array, key):g} um, below the kit's {least:g} um")

    if array.kind in ("nmos", "pmos"):
        at_least("finger_width", MIN_FINGER_WIDTH)
        at_least("length", MIN_GATE_LENGTH)
    elif array.kind == "rppd":
        at_least("width", MIN_RPPD_WIDTH)
        at_least("length", MIN_RPPD_LENGTH)
        if array.connection not in CONNECTIONS:
            raise DescriptionError(f"{where}: 'connection' must be series or parallel, not {array.connection!r}")
    elif array.kind == "cmim":
        at_least("side", MIN_CMIM_SIDE)
        if array.side > MAX_CMIM_SIDE:
            raise DescriptionError(f"{where}: 'side' is {array.side:g} um, above the kit's {MAX_CMIM_SIDE:g} um")
    # The kit draws on a 5 nm grid.
    for key in ("finger_width", "length", "width", "side"):
        value = getattr(array, key)
        if value and abs(value * 200 - round(value * 200)) > 1e-6:
            raise DescriptionError(f"{where}: '{key}' of {value:g} um is off the 5 nm grid")


def parse(data, where="description"):
    if not isinstance(data, dict):
        raise DescriptionError(f"{where}: expected a table")
    if "kit" not in data:
        raise DescriptionError(f"{where}: missing field 'kit'")
    if data["kit"] != KIT:
        raise DescriptionError(f"{where}: kit {data['kit']!r} is not supported, only {KIT}")
    unknown = set(data) - {"kit", "array"}
    if unknown:
        raise DescriptionError(f"{where}: unknown field(s) {', '.join(sorted(unknown))}")
    entries = data.get("array")
    if not isinstance(entries, list) or not entries:
        raise DescriptionError(f"{where}: no [[array]] entries")
    arrays = [parse_array(entry, f"{where}, array {n + 1}") for n, entry in enumerate(entries)]
    names = [array.name for array in arrays]
    if len(set(names)) != len(names):
        raise DescriptionError(f"{where}: an array name is used twice")
    return arrays


def read_toml(path, error=DescriptionError):
    """A TOML file as a table; a missing or garbled file raises error."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: not valid TOML ({problem})") from None


def load(path):
    return parse(read_toml(path), str(path))
