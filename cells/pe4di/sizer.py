# Sizer of the dynamic-inversion priority cell family
from fractions import Fraction

from dense_pulse.sizing import (MINIMUM, SKEW_RATIO, UNIT_NMOS, CellSpec, Device, SizingError,
                                footer_width, grid_up, keeper_width, series_width, skew_width, um)

OUTPUTS = 4


def size_pe4di(cell, unit_pmos, drive, log):
    """Footed multiple-output domino priority cell with dynamic inversion.

    xk falls only if Dk = 1 and x0 to x(k-1) are still high, which the Z devices take from the
    lower dynamic nodes. EPk is a static NOR of xk and N.
    """
    target = UNIT_NMOS * drive
    ratio = SKEW_RATIO["ms"]

    # x0 path, D0 over the footer, at the unit
    data = grid_up(Fraction(target * 3, 2))
    footer = footer_width(2 * data, [data, data])
    equivalent = series_width([data, footer])
    if equivalent < target:
        raise SizingError(f"{cell}: the x0 path is {um(equivalent)} um, under the unit {um(target)}")
    log.append(f"{cell} MND0, MNF: choice, the x0 path meets the unit with the footer at twice "
               f"MND0 ({um(data)} over {um(footer)}), which keeps MND0 in one finger where an "
               f"equal split would need two")
    log.append(f"{cell} MND1 to MND3, MNZ1 to MNZ3: choice, the stacked devices of x1 to x3 are "
               f"taken at the width of MND0, so each D drives one equal gate; their paths are "
               f"not critical, because the cell evaluates while the lookahead and decision "
               f"stages do and the late kill N sets its timing")

    devices = []
    for k in range(OUTPUTS):
        below = f"s{k}" if k else "foot"
        devices.append(Device(f"MND{k}", "nfet_01v8", f"x{k}", f"D{k}", below, "VNB", data,
                              f"D{k} into x{k}: the width of the x0 path, whose equivalent width "
                              f"with MNF is {um(equivalent)}"))
    for k in range(1, OUTPUTS):
        below = f"s{k - 1}" if k > 1 else "foot"
        devices.append(Device(f"MNZ{k}", "nfet_01v8", f"s{k}", f"x{k - 1}", below, "VNB", data,
                              f"dynamic inversion: x{k - 1} gates the path of x{k}, at the width "
                              f"of MND0"))
    devices.append(Device("MNF", "nfet_01v8", "foot", "CLK", "VGND", "VNB", footer,
                          f"footer: at least half of MND0 and MNZ1 ({um(2 * data)}), critical "
                          f"path with MND0 at equivalent width {um(equivalent)}"))

    # precharge of each dynamic node, left open by the rules
    log.append(f"{cell} MPP0 to MPP3: choice, each precharge device is open in the rules and is "
               f"taken as one non-critical device at the unit pMOS over the skew ratio "
               f"(the denser choice)")
    precharge = skew_width(unit_pmos, ratio, f"{cell} MPP0 to MPP3", log)
    for k in range(OUTPUTS):
        devices.append(Device(f"MPP{k}", "pfet_01v8_hvt", f"x{k}", "CLK", "VPWR", "VPB", precharge,
                              f"precharge as one non-critical device: unit pMOS {um(unit_pmos)} "
                              f"over skew ratio {ratio}, at least {um(MINIMUM)}"))

    # output NORs: the kill N pulls EPk down through one device
    kill = target
    devices += [Device(f"MNN{k}", "nfet_01v8", f"EP{k}", "N", "VGND", "VNB", kill,
                       f"critical path: the kill, the unit nMOS {um(UNIT_NMOS)} times drive {drive}")
                for k in range(OUTPUTS)]
    reset = skew_width(UNIT_NMOS, ratio, f"{cell} MNX0 to MNX3", log)
    devices += [Device(f"MNX{k}", "nfet_01v8", f"EP{k}", f"x{k}", "VGND", "VNB", reset,
                       f"non-critical: EP{k} falls on x{k} only in precharge, unit nMOS "
                       f"{um(UNIT_NMOS)} over skew ratio {ratio}, at least {um(MINIMUM)}")
                for k in range(OUTPUTS)]

    # pull-up of each NOR, N over xk
    balanced = unit_pmos * 2
    rise = skew_width(balanced, ratio, f"{cell} MPN0 to MPN3, MPX0 to MPX3", log)
    for k in range(OUTPUTS):
        devices.append(Device(f"MPN{k}", "pfet_01v8_hvt", f"k{k}", "N", "VPWR", "VPB", rise,
                              f"non-critical: the rise of EP{k}, balanced stack of 2 "
                              f"{um(balanced)} over skew ratio {ratio}"))
        devices.append(Device(f"MPX{k}", "pfet_01v8_hvt", f"EP{k}", f"x{k}", f"k{k}", "VPB", rise,
                              f"non-critical: the rise of EP{k}, balanced stack of 2 "
                              f"{um(balanced)} over skew ratio {ratio}"))

    # keepers, each gated by its own output and fed through the N device of its NOR
    log.append(f"{cell} MPK0 to MPK3: choice, each keeper is gated by EPk and fed from the inner "
               f"node of its own NOR, so it holds xk while N = 0 and lets go once N kills the "
               f"outputs; a keeper node shared by all four let a falling x0 pull x1 to x3 down "
               f"by 16 % of VDD in a schematic run at tt")
    keeper = keeper_width(data, f"{cell} MPK0 to MPK3", log)
    devices += [Device(f"MPK{k}", "pfet_01v8_hvt", f"x{k}", f"EP{k}", f"k{k}", "VPB", keeper,
                       f"keeper: 10 % of the fought MND{k} {um(data)}, at least {um(MINIMUM)}")
                for k in range(OUTPUTS)]

    for device in devices:
        device.split()
    return devices


CELLS = (
    CellSpec(name="dp_pe4di_1", family="pe4di",
             description="Four-bit priority cell in multiple-output domino with dynamic inversion. "
                         "While CLK is high, EPk is high if Dk is high, no lower-index D is high "
                         "and the kill N is low; every EP is low while CLK is low.",
             ports=("D0", "D1", "D2", "D3", "N", "CLK", "VGND", "VNB", "VPB", "VPWR", "EP0", "EP1",
                    "EP2", "EP3"),
             outputs=("EP0", "EP1", "EP2", "EP3"),
             clocks=("CLK",), counterpart="sky130_fd_sc_hd__nor4_1", drive=1,
             sizer=size_pe4di,
             p_strips=(("MPP3", "MPK3"), ("MPX3", "MPN3", "MPN2", "MPX2"),
                       ("MPK2", "MPP2", "MPP1", "MPK1"), ("MPX1", "MPN1", "MPN0", "MPX0"),
                       ("MPK0", "MPP0")),
             n_strips=(("MNZ3", "MND3"), ("MNX3", "MNN3", "MNN2", "MNX2"), ("MND2", "MNZ2", "MND1"),
                       ("MNX1", "MNN1", "MNN0", "MNX0"), ("MNZ1", "MNF", "MNF", "MND0"))),
)
