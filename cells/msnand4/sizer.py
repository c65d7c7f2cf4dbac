# Sizer of the unfooted high-skew MS-CMOS NAND4 family
from dense_pulse.sizing import (MINIMUM, SKEW_RATIO, UNIT_NMOS, CellSpec, Device, at_least_minimum,
                                skew_width, um)


def size_msnand4(cell, unit_pmos, drive, log):
    """Unfooted high-skew MS-CMOS NAND4: parallel data pMOS, clocked nMOS precharge, pull-down stack."""
    inputs = "ABCD"
    ratio = SKEW_RATIO["ms"]

    # critical network, one pMOS from Y to VPWR for each input
    critical = at_least_minimum(unit_pmos * drive, f"{cell} MPA to MPD",
                                f"the unit pMOS {um(unit_pmos)} um times drive {drive}", log)
    devices = [Device(f"MP{name}", "pfet_01v8_hvt", "Y", name, "VPWR", "VPB", critical,
                      f"critical path: one device, the unit pMOS {um(unit_pmos)} times drive {drive}")
               for name in inputs]

    # non-critical pull-down stack, the keeper of Y while every input is high
    balanced = UNIT_NMOS * len(inputs)
    stack = [("MNA", "Y", "A", "s1"), ("MNB", "s1", "B", "s2"),
             ("MNC", "s2", "C", "s3"), ("MND", "s3", "D", "VGND")]
    for name, drain, gate, source in stack:
        width = skew_width(balanced, ratio, f"{cell} {name}", log)
        devices.append(Device(name, "nfet_01v8", drain, gate, source, "VNB", width,
                              f"non-critical stack of {len(inputs)}: balanced {um(balanced)} "
                              f"over skew ratio {ratio}, at least {um(MINIMUM)}"))

    # precharge to 0 from the inverted clock, left open by the rules
    log.append(f"{cell} MNP: choice, the precharge device is open in the rules and is taken as one "
               f"non-critical device at the unit nMOS over the skew ratio (the denser choice)")
    precharge = skew_width(UNIT_NMOS, ratio, f"{cell} MNP", log)
    devices.append(Device("MNP", "nfet_01v8", "Y", "CLKB", "VGND", "VNB", precharge,
                          f"precharge as one non-critical device: unit nMOS {um(UNIT_NMOS)} "
                          f"over skew ratio {ratio}, at least {um(MINIMUM)}"))

    # clock inverter that gives CLKB inside the cell
    log.append(f"{cell} MNI, MPI: choice, the clock inverter drives only the gate of MNP and is "
               f"taken at the minimum device {um(MINIMUM)} um on both sides")
    devices.append(Device("MNI", "nfet_01v8", "CLKB", "CLK", "VGND", "VNB", MINIMUM,
                          "clock inverter: minimum device, it drives only MNP"))
    devices.append(Device("MPI", "pfet_01v8_hvt", "CLKB", "CLK", "VPWR", "VPB", MINIMUM,
                          "clock inverter: minimum device, it drives only MNP"))

    for device in devices:
        device.split()
    return devices


CELLS = (
    CellSpec(name="dp_msnand4_1", family="msnand4",
             description="Unfooted high-skew MS-CMOS NAND4. Y is the NAND of A to D while CLK is high "
                         "and is precharged low while CLK is low, when every input must be high.",
             ports=("A", "B", "C", "D", "CLK", "VGND", "VNB", "VPB", "VPWR", "Y"),
             outputs=("Y",),
             clocks=("CLK",), counterpart="sky130_fd_sc_hd__nand4_1", drive=1, sizer=size_msnand4,
             p_strips=(("MPI", "MPA", "MPA", "MPB", "MPB", "MPC", "MPC", "MPD", "MPD"),),
             n_strips=(("MNI", "MNP", "MNA", "MNB", "MNC", "MND"),)),
)
