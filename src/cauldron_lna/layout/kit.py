import json
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.tl as tl

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
DBU = 0.001

# (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
VIA3 = (49, 0)
VIA4 = (66, 0)
NWELL = (31, 0)
LABEL = 25  # datatype of a net label on its metal
PIN = 2  # datatype of a pin shape on its metal


class KitError(RuntimeError):
    pass


def rule(name):
    """A layout rule value from the kit's own table, in nm."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit's rule table can't be found")
    path = Path(root, "ihp-sg13g2", "libs.tech", "klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
    try:
        value = json.loads(path.read_text())["techParams"][name]
    except FileNotFoundError:
        raise KitError(f"no rule table at {path}") from None
    except (KeyError, ValueError) as error:
        raise KitError(f"the kit's rule table has no usable {name} ({error})") from None
    return round(float(value) * 1000)


def pcell_library():
    """Load the kit's PCells into this process once, and return the library."""
    library = db.Library.library_by_name(LIBRARY)
    if library:
        return library
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit's PCells can't be found")
    python = Path(root, "ihp-sg13g2", "libs.tech", "klayout", "python")
    if not (python / "sg13g2_pycell_lib").is_dir():
        raise KitError(f"no sg13g2_pycell_lib under {python}")
    for folder in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    # Quiet KLayout's logger while the library registers. Without psutil, the kit's code warns once for each
    # conditional block of its PCell sources, and those blocks only choose between two parameter lists.
    verbosity = tl.Logger.verbosity
    tl.Logger.set_verbosity(-1)
    # Give the kit's code a temporary folder of this process's own: it writes each preprocessed PCell source to
    # a fixed name there and deletes it, so two processes loading at once delete each other's files.
    shared_temporary = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="cauldron-pcells-") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers the library
        finally:
            tempfile.tempdir = shared_temporary
            tl.Logger.set_verbosity(verbosity)

    library = db.Library.library_by_name(LIBRARY)
    if not library:
        raise KitError(f"the kit's PCell library {LIBRARY} did not register")
    return library


def new_layout():
    pcell_library()
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = TECHNOLOGY
    return layout


def pcell(layout, name, **parameters):
    """A kit PCell variant. Lengths go in as strings in um ('2u'), as the kit's code expects."""
    values = {key: (f"{value:.4f}".rstrip("0").rstrip(".") + "u" if isinstance(value, float) else value)
              for key, value in parameters.items()}
    cell = layout.create_cell(name, LIBRARY, values)
    if cell is None:
        raise KitError(f"the kit has no PCell {name}")
    return cell
