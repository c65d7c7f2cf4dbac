# Sizer of the M2CMOS NAND decision block family
from dense_pulse.sizing import (MINIMUM, SKEW_RATIO, UNIT_NMOS, CellSpec, Device, at_least_minimum,
                                skew_width, um)

INPUTS = 4


def size_m2nand4(cell, unit_pmos, drive, log):
    """M2CMOS NAND block: Yk is the NAND of L0 to Lk, with one parallel pMOS network per output
    and one shared nMOS chain from Y3 down to VGND as the keeper of every output."""
    ratio = SKEW_RATIO["m2"]

    # critical networks, one pMOS from Yk to VPWR for each of L0 to Lk
    critical = at_least_minimum(unit_pmos * drive, f"{cell} MP00 to MP33",
                                f"the unit pMOS {um(unit_pmos)} um times drive {drive}", log)
    devices = [Device(f"MP{k}{j}", "pfet_01v8_hvt", f"Y{k}", f"L{j}", "VPWR", "VPB", critical,
                      f"critical path: one device, the unit pMOS {um(unit_pmos)} times drive {drive}")
               for k in range(INPUTS) for j in range(k + 1)]

    # shared nMOS chain, Y3 to Y2 through L3 and on to VGND through L0
    balanced = UNIT_NMOS * INPUTS
    log.append(f"{cell} MN0 to MN3: choice, every chain device carries the pull-down of Y3, so "
               f"each is sized from the balanced stack of the 4-input NAND")
    for k in reversed(range(INPUTS)):
        source = f"Y{k - 1}" if k else "VGND"
        width = skew_width(balanced, ratio, f"{cell} MN{k}", log)
        devices.append(Device(f"MN{k}", "nfet_01v8", f"Y{k}", f"L{k}", source, "VNB", width,
                              f"shared chain: balanced stack of {INPUTS} {um(balanced)} over "
                              f"skew ratio {ratio}, at least {um(MINIMUM)}"))

    # precharge of each output to 0 from the inverted clock
    log.append(f"{cell} MNP0 to MNP3: choice, each precharge device is open in the rules and is "
               f"taken as one non-critical device at the unit nMOS over the skew ratio "
               f"(the denser choice)")
    precharge = skew_width(UNIT_NMOS, ratio, f"{cell} MNP0 to MNP3", log)
    for k in range(INPUTS):
        devices.append(Device(f"MNP{k}", "nfet_01v8", f"Y{k}", "CLKB", "VGND", "VNB", precharge,
                              f"precharge as one non-critical device: unit nMOS {um(UNIT_NMOS)} "
                              f"over skew ratio {ratio}, at least {um(MINIMUM)}"))

    # clock inverter that gives CLKB inside the cell
    log.append(f"{cell} MNI, MPI: choice, the clock inverter drives only the four precharge "
               f"gates and is taken at the minimum device {um(MINIMUM)} um on both sides")
    devices.append(Device("MNI", "nfet_01v8", "CLKB", "CLK", "VGND", "VNB", MINIMUM,
                          "clock inverter: minimum device, it drives only MNP0 to MNP3"))
    devices.append(Device("MPI", "pfet_01v8_hvt", "CLKB", "CLK", "VPWR", "VPB", MINIMUM,
                          "clock inverter: minimum device, it drives only MNP0 to MNP3"))

    for device in devices:
        device.split()
    return devices


def p_fold():
    """One strip as drawn: the clock inverter, then each input's devices side by side (one poly
    comb per input), each device's two fingers around its drain. In the L0 block the drains run
    Y3 Y2 Y1 Y0, over the precharge drains in the same order."""
    order = ((3, 0), (2, 0), (1, 0), (0, 0), (2, 1), (3, 1), (1, 1), (2, 2), (3, 2), (3, 3))
    strip = ["MPI"]
    for k, j in order:
        strip += [f"MP{k}{j}", f"MP{k}{j}"]
    return (tuple(strip),)


CELLS = (
    CellSpec(name="dp_m2nand4_1", family="m2nand4",
             description="M2CMOS NAND decision block. While CLK is high, Yk is the NAND of L0 to Lk; "
                         "while CLK is low every output is precharged low, when every input must be "
                         "high.",
             ports=("L0", "L1", "L2", "L3", "CLK", "VGND", "VNB", "VPB", "VPWR", "Y0", "Y1", "Y2",
                    "Y3"),
             outputs=("Y0", "Y1", "Y2", "Y3"),
             clocks=("CLK",), counterpart="sky130_fd_sc_hd__nand4_1", drive=1,
             sizer=size_m2nand4, p_strips=p_fold(),
             n_strips=(("MNI",), ("MNP3", "MNP2"), ("MNP1", "MNP0", "MN0", "MN0"),
                       ("MN1", "MN1", "MN2", "MN2"), ("MN3", "MN3"))),
)
