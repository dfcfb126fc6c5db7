"""Sizes of the conveyor, the DLED core and the TIA from the gm/ID tables (typical corner)."""

from lookup import at_gmid, width_for

DARK = 1.32e-3
BIAS = 0.1e-3
K = 0.5


def row(block, device, kind, length, gmid, current, unit=10.0):
    point = at_gmid(kind, "tt", length, gmid)
    width = current / point["id"]
    fingers = max(1, round(width / unit))
    print(f"{block:10} {device:8} {kind:9} L={length:<5} gm/ID={gmid:<4} I={current * 1e6:7.1f} uA "
          f"W={width:7.1f} um ({fingers} x {unit:g}) vgs={point['vgs']:.3f} vdsat={point['vdsat']:.3f} "
          f"ft={point['ft_ghz']:.1f} GHz gm/gds={point['gain']:.0f}")


def main():
    total = DARK + BIAS
    print("conveyor")
    row("conveyor", "xmcg", "pfet_lvt", 0.35, 10, total, unit=20)
    row("conveyor", "xma1/2", "nfet", 0.25, 15, 0.45e-3)
    row("conveyor", "xml1/2", "pfet_lvt", 0.5, 6, 0.45e-3)
    gm_cg = 10 * total
    gm_aux = 15 * 0.45e-3
    sensor_ohm = 12.0
    for crossover in (100e6,):
        capacitance = gm_aux * gm_cg * sensor_ohm / (2 * 3.14159 * crossover)
        print(f"conveyor   g node for a {crossover / 1e6:.0f} MHz crossover with the sensor (estimate, |Z| about 12 Ohm): {capacitance * 1e12:.2f} pF")
    print("dled")
    row("dled", "xmd", "nfet", 0.5, 7, total)
    row("dled", "xmo/xml", "nfet", 0.5, 7, K * total)
    row("dled", "xmcd", "nfet", 0.25, 10, total)
    row("dled", "xmp/xmq", "pfet_lvt", 0.5, 8, K * total)
    print("tia")
    row("tia", "xma/xmb", "pfet_lvt", 0.35, 10, 0.5e-3)
    row("tia", "xna/xnb", "nfet", 0.5, 10, 0.5e-3, unit=11)
    row("tia", "xmt", "pfet_lvt", 0.5, 8, 1.0e-3, unit=8.25)


if __name__ == "__main__":
    main()
