"""Lookups in the gm/ID tables that gmid_tables.py writes."""
import os

import numpy as np
from scipy.interpolate import interp1d

HERE = os.path.dirname(os.path.abspath(__file__))
TABLES = os.path.join(HERE, "..", "build", "gmid")


class Device:
    def __init__(self, name, corner="tt", vds=0.9, folder=TABLES):
        data = np.load(os.path.join(folder, f"{name}_{corner}.npz"))
        self.name = name
        self.lengths = data["length"]
        self.width = float(data["width"])
        self.vgs = data["vgs"]
        self.tables = {p: data[f"{p}_{vds}"] for p in ("id", "gm", "gds", "cgg", "vth")}

    def _row(self, length):
        index = int(np.argmin(np.abs(self.lengths - length)))
        if abs(self.lengths[index] - length) > 1e-9:
            raise ValueError(f"{self.name}: no table at L = {length} um (have {list(self.lengths)})")
        return index

    def at_gmid(self, length, gm_id):
        """Per-micrometre current density, gm/gds and fT at a given gm/ID."""
        k = self._row(length)
        id_ = self.tables["id"][k]
        gm = self.tables["gm"][k]
        valid = id_ > 1e-12
        ratio = gm[valid] / id_[valid]
        order = np.argsort(ratio)
        pick = lambda values: float(interp1d(ratio[order], values[valid][order])(gm_id))
        return {
            "id_per_um": pick(id_) / self.width,
            "vgs": pick(self.vgs),
            "gm_gds": pick(gm / np.maximum(self.tables["gds"][k], 1e-15)),
            "ft_hz": pick(gm / (2 * np.pi * np.maximum(self.tables["cgg"][k], 1e-18))),
            "vth": pick(self.tables["vth"][k]),
        }

    def width_for(self, length, gm_id, current):
        return current / self.at_gmid(length, gm_id)["id_per_um"]
