"""Sizes of the main and minor DAC devices from the gm/ID tables."""
import math

from gmid import Device

UNIT_CURRENT = 12.5e-6
MINOR_CURRENT = 2.5e-6
DEGENERATION = 20e3
UNIT_LENGTH = 14.0

# mismatch coefficients of the kit's ngspice models: nfet_01v8 vth in V um,
# res_high_po body resistance as a fraction times um
AVT_NFET = 3.356e-3
ARES_HIGH_PO = 2.06e-2


def main():
    nfet = Device("nfet_01v8", "tt", 0.3)
    pfet = Device("pfet_01v8_lvt", "tt", 0.3)

    # main dac unit, density taken at the longest tabled length
    point = nfet.at_gmid(4.0, 8)
    width = UNIT_CURRENT / point["id_per_um"] * UNIT_LENGTH / 4.0
    print(f"dac_main sink: gm/id 8, vgs {point['vgs']:.3f} V, W {width:.1f} um at L {UNIT_LENGTH} um (drawn 28)")

    gm = 8 * UNIT_CURRENT
    loop = 1 + gm * DEGENERATION
    sigma_vth = AVT_NFET / math.sqrt(28 * UNIT_LENGTH)
    resistor_length = 351.81
    sigma_res = ARES_HIGH_PO / math.sqrt(5.73 * resistor_length)
    vth_term = 8 * sigma_vth / loop
    res_term = sigma_res * (loop - 1) / loop
    print(f"dac_main unit sigma: vth {vth_term*100:.3f}%, resistor {res_term*100:.3f}%, "
          f"unit {math.hypot(vth_term, res_term)*100:.3f}%")

    # common-mode sources, 10 ua per device
    point = pfet.at_gmid(4.0, 8)
    print(f"dac_main pmos source: gm/id 8, vgs {point['vgs']:.3f} V, W {10e-6/point['id_per_um']:.1f} um at L 4 um (drawn 36)")

    # minor dac unit
    point = nfet.at_gmid(4.0, 12)
    print(f"dac_minor sink: gm/id 12, vgs {point['vgs']:.3f} V, W {MINOR_CURRENT/point['id_per_um']:.2f} um at L 4 um (drawn 3)")


if __name__ == "__main__":
    main()
