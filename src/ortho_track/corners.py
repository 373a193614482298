import tomllib
from dataclasses import dataclass


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    res: str
    cap: str
    vdd: float
    temp: float
    ibias: float


def read_corners(path):
    """The [[corner]] tables of a locked specification, as the kit's library sections and conditions.

    A corner that names no resistor or capacitor corner takes the typical section, as signoff does.
    """
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"{path}: {error}") from error

    entries = table.get("corner")
    if not entries:
        raise CornerError(f"{path} lists no corner")

    corners = []
    for entry in entries:
        try:
            corners.append(Corner(
                name=entry["name"],
                mos=f"mos_{entry['process']}",
                res=f"res_{entry.get('res', 'typ')}",
                cap=f"cap_{entry.get('cap', 'typ')}",
                vdd=float(entry["vdd"]),
                temp=float(entry["temp"]),
                ibias=float(entry["params"]["ibias"]),
            ))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {entry.get('name', '?')} lacks or garbles {error}") from error

    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise CornerError(f"{path} names a corner twice")
    return corners
