import os
import sys
import tempfile

import klayout.db as db

LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "psd": (14, 0),
    "nwell": (31, 0),
    "metal1": (8, 0),
    "metal1.pin": (8, 2),
    "metal1.text": (8, 25),
    "via1": (19, 0),
    "metal2": (10, 0),
    "metal2.pin": (10, 2),
    "metal2.text": (10, 25),
    "via2": (29, 0),
    "metal3": (30, 0),
    "metal3.pin": (30, 2),
    "metal3.text": (30, 25),
    "via3": (49, 0),
    "metal4": (50, 0),
    "metal4.pin": (50, 2),
    "metal4.text": (50, 25),
    "via4": (66, 0),
    "metal5": (67, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
    "mim": (36, 0),
    "vmim": (129, 0),
    "topvia2": (133, 0),
    "topmetal2": (134, 0),
}

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"


class PdkError(RuntimeError):
    pass


def load_pcells():
    """Put IHP's PCell library into the klayout module; the kit path comes from PDK_ROOT."""
    if db.Library.library_by_name(LIBRARY) is not None:
        return db.Library.library_by_name(LIBRARY)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PdkError("PDK_ROOT is not set; it must hold ihp-sg13g2")
    python = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "python")
    api = os.path.join(python, "pycell4klayout-api", "source", "python")
    for path in (python, api):
        if not os.path.isdir(path):
            raise PdkError(f"missing {path}; is ihp-sg13g2 installed under PDK_ROOT?")
        if path not in sys.path:
            sys.path.insert(0, path)
    # The library writes its preprocessed modules under fixed names in the temporary folder and
    # deletes them after import, so two processes that load it at once break each other. Each
    # process loads it from a folder of its own.
    shared = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="cirfloat-pcells-") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers the library
        finally:
            tempfile.tempdir = shared
    library = db.Library.library_by_name(LIBRARY)
    if library is None:
        raise PdkError(f"{LIBRARY} did not register")
    return library


def pcell(layout, name, params):
    load_pcells()
    cell = layout.create_cell(name, LIBRARY, params)
    if cell is None:
        raise PdkError(f"{LIBRARY} has no PCell {name}")
    return cell
