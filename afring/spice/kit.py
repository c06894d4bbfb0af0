"""Process kit lookup"""

import os
from pathlib import Path

KITS = {"ihp-sg13g2": {"corner_lib": "cornerMOSlv.lib", "devices": ("sg13_lv_nmos", "sg13_lv_pmos")}}
CORNERS = ("tt", "ss", "ff", "sf", "fs")

# the kit's typical cell library and cell netlist, under the kit's folder
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_CELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class KitError(RuntimeError):
    pass


class Kit:
    def __init__(self, name="ihp-sg13g2", root=None):
        if name not in KITS:
            raise KitError(f"unknown kit {name!r}; afring knows {', '.join(KITS)}")
        root = root if root is not None else os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
        self.name = name
        self.root = Path(root)
        self.folder = self.root / name
        self.models = self.folder / "libs.tech/ngspice/models"
        self.spiceinit = self.folder / "libs.tech/ngspice/.spiceinit"
        self.corner_lib = self.models / KITS[name]["corner_lib"]
        self.devices = KITS[name]["devices"]
        for path in (self.spiceinit, self.corner_lib):
            if not path.is_file():
                raise KitError(f"kit file missing: {path}")

    def environment(self):
        """Variables that every ngspice run of this kit gets."""
        env = dict(os.environ)
        env.update(PDK_ROOT=str(self.root), PDK=self.name, OMP_NUM_THREADS="1")
        return env

    def header(self, corner, temp):
        """The project's own model header for one MOS corner."""
        if corner not in CORNERS:
            raise KitError(f"unknown MOS corner {corner!r}; {self.corner_lib.name} has {', '.join(CORNERS)}")
        if f".LIB mos_{corner}".lower() not in self.corner_lib.read_text(errors="replace").lower():
            raise KitError(f"{self.corner_lib} has no section mos_{corner}")
        return f".lib {self.corner_lib} mos_{corner}\n.temp {temp}\n"


def model_header(kit, corner, temp, header=None):
    """The header that a command's decks include: the given file, else the kit's corner library."""
    if not header:
        return kit.header(corner, temp)
    if not Path(header).is_file():
        raise KitError(f"header {header} does not exist")
    return f'.include "{Path(header).resolve()}"'
