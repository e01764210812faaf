#!/usr/bin/env python3
"""Operating points of the ring VCO's bias devices, from the gm/ID tables."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gmid import Device  # noqa: E402


def main():
    for corner in ("tt", "ss", "ff"):
        nmos = Device("nfet_01v8", corner, vds=0.9)
        lvt = Device("nfet_01v8_lvt", corner, vds=0.3)
        print(f"corner {corner}")

        # input diode and units, l 4
        unit = nmos.at_gmid(4.0, 13)
        print(f"  unit 0.25 ua at gm/id 13: w {0.25e-6 / unit['id_per_um']:.2f} um, "
              f"vgs {unit['vgs']:.3f} v (ib pin level)")
        print(f"  input diode 10 ua: w {10e-6 / unit['id_per_um']:.1f} um")
        print(f"  tune sink 25 ua: w {25e-6 / unit['id_per_um']:.1f} um")

        # common-gate tune input
        gate = lvt.at_gmid(1.0, 16)
        width = 18e-6 / gate["id_per_um"]
        print(f"  common gate 18 ua at gm/id 16: w {width:.1f} um, "
              f"1/gm {1 / (16 * 18e-6) / 1e3:.2f} kohm")
        print(f"  replica at 2.5 ua: w {width * 2.5 / 18:.2f} um")


if __name__ == "__main__":
    main()
