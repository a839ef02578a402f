# ------------------------------------------------------------------
# pdk.py   SG13_dev PCell access through klayout.db
# ------------------------------------------------------------------
import contextlib
import os
import shutil
import sys
import tempfile

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


# ------------------------------------------------------------------
# Kit location
# ------------------------------------------------------------------
def kit_root(kit=KIT):
    if kit != KIT:
        raise KitError(f"kit '{kit}' is not supported; TAIVO draws only for {KIT}")
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    path = os.path.join(root, kit)
    if not os.path.isdir(path):
        raise KitError(f"PDK_ROOT={root} holds no {kit} folder")
    return path


# ------------------------------------------------------------------
# Private temporary folder
# ------------------------------------------------------------------
@contextlib.contextmanager
def private_tempdir():
    """A fresh folder as tempfile.tempdir and TMPDIR, removed after the block."""
    # The kit's PCell code writes <module>_pre.py under fixed names into the
    # temporary folder and deletes them again, so processes sharing one folder
    # delete each other's files and crash.
    try:
        path = tempfile.mkdtemp(prefix="taivo-pcell-")
    except OSError as error:
        raise KitError(f"no temporary folder for the SG13_dev PCells: {error}") from error
    saved_tempdir = tempfile.tempdir
    saved_environ = os.environ.get("TMPDIR")
    tempfile.tempdir = path
    os.environ["TMPDIR"] = path
    try:
        yield path
    finally:
        tempfile.tempdir = saved_tempdir
        if saved_environ is None:
            os.environ.pop("TMPDIR", None)
        else:
            os.environ["TMPDIR"] = saved_environ
        shutil.rmtree(path, ignore_errors=True)


_library = None


def library(kit=KIT):
    """The SG13_dev PCell library, registered once per process."""
    global _library
    path = kit_root(kit)
    if _library is not None:
        return _library
    klayout_tech = os.path.join(path, "libs.tech", "klayout")
    for sub in ("python", "python/pycell4klayout-api/source/python"):
        entry = os.path.join(klayout_tech, sub)
        if entry not in sys.path:
            sys.path.insert(0, entry)
    os.environ.setdefault("KLAYOUT_PATH", klayout_tech)
    with private_tempdir():
        try:
            import pya                 # noqa: F401  the kit's PCell code imports pya
            import sg13g2_pycell_lib   # noqa: F401  registers SG13_dev
        except ImportError as error:
            raise KitError(f"the SG13_dev PCells under {klayout_tech} do not load: {error}") from error
    lib = pya.Library.library_by_name("SG13_dev")
    if lib is None:
        raise KitError("the SG13_dev PCell library did not register")
    _library = lib
    return lib


def new_layout(kit=KIT):
    """An empty sg13g2 layout at 1 nm, with the SG13_dev PCells registered."""
    import klayout.db as db
    library(kit)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


# ------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------
def um(value):
    """A length in um as the PCells expect it ('2.5u')."""
    return f"{round(value, 4):g}u"


def pcell(layout, name, **params):
    library()
    cell = layout.create_cell(name, "SG13_dev", {key: value for key, value in params.items()})
    if cell is None:
        raise KitError(f"SG13_dev has no PCell '{name}'")
    return cell


def nmos_hv(layout, w, l, ng=1):
    return pcell(layout, "nmosHV", w=um(w), l=um(l), ng=str(ng))


def pmos_hv(layout, w, l, ng=1):
    return pcell(layout, "pmosHV", w=um(w), l=um(l), ng=str(ng))


# cap_cmim of the kit's typical corner (cornerCAP.lib, capacitors_mod.lib)
CMIM_AREA_F_PER_UM2  = 1.5e-15
CMIM_PERIM_F_PER_UM  = 40e-18


def cmim_capacitance(w, l):
    """Typical capacitance of one cmim of w x l um, from the kit's area and perimeter values."""
    if not (w > 0 and l > 0):
        raise ValueError(f"a cmim needs a positive w and l, not {w} x {l} um")
    return CMIM_AREA_F_PER_UM2 * w * l + CMIM_PERIM_F_PER_UM * 2 * (w + l)


def cmim(layout, w, l):
    return pcell(layout, "cmim", w=um(w), l=um(l))


def ptap1(layout, w=0.78, l=0.78):
    return pcell(layout, "ptap1", w=um(w), l=um(l))


def ntap1(layout, w=1.0, l=1.0):
    return pcell(layout, "ntap1", w=um(w), l=um(l))


def isolbox(layout, w, l):
    """Isolated p-well: nBuLay under an NWell ring with a contacted ring of Activ."""
    return pcell(layout, "isolbox", w=um(w), l=um(l), cont_ring="O")


def via_stack(layout, bottom, top, columns=2, rows=2):
    return pcell(layout, "via_stack", b_layer=bottom, t_layer=top,
                 vn_columns=columns, vn_rows=rows,
                 vt1_columns=1, vt1_rows=1, vt2_columns=1, vt2_rows=1)


# area term of cap_cmim at the kit's capacitor corners (cornerCAP.lib)
CMIM_AREA_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}


def cmim_corner_capacitance(w, l, cap="typ"):
    """Capacitance of one cmim of w x l um at a capacitor corner; the perimeter term is fixed."""
    if cap not in CMIM_AREA_SCALE:
        raise ValueError(f"no capacitor corner '{cap}'; known: {', '.join(CMIM_AREA_SCALE)}")
    cmim_capacitance(w, l)
    return CMIM_AREA_SCALE[cap] * CMIM_AREA_F_PER_UM2 * w * l + CMIM_PERIM_F_PER_UM * 2 * (w + l)
