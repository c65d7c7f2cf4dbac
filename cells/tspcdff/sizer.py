# Sizer of the true single-phase clock register family
from dense_pulse.sizing import (SKEW_RATIO, UNIT_NMOS, CellSpec, Device, keeper_width, series_width,
                                skew_width, um, widen_path)


def size_tspcdff(cell, unit_pmos, drive, log):
    """Positive-edge TSPC register with a static output inverter.

    x is the inverse of D while CLK is low; y is precharged while CLK is low and falls on
    CLK rising when x is high; qb takes the inverse of y while CLK is high and floats while
    CLK is low. Q is the inverse of qb.
    """
    target = UNIT_NMOS * drive
    ratio = SKEW_RATIO["ms"]
    devices = []

    # output inverter at the unit drive
    devices.append(Device("MNO", "nfet_01v8", "Q", "qb", "VGND", "VNB", target,
                          f"critical path: output inverter, the unit nMOS {um(UNIT_NMOS)} times "
                          f"drive {drive}"))
    devices.append(Device("MPO", "pfet_01v8_hvt", "Q", "qb", "VPWR", "VPB", unit_pmos * drive,
                          f"critical path: output inverter, the unit pMOS {um(unit_pmos)} times "
                          f"drive {drive}"))

    # third stage: qb falls through the clocked stack, rises through MPY
    log.append(f"{cell} MNC3, MNY: choice, the clocked device sits next to qb, so the inner node "
               f"n3 is cut from qb while CLK is low and y rises, and takes no charge from it; "
               f"the stack is split equally, which folds the n row into one strip")
    stack = widen_path([target, target], target)
    devices.append(Device("MNC3", "nfet_01v8", "qb", "CLK", "n3", "VNB", stack[0],
                          f"critical path: CLK rising to qb falling, series pair at equivalent "
                          f"width {um(series_width(stack))}"))
    devices.append(Device("MNY", "nfet_01v8", "n3", "y", "VGND", "VNB", stack[1],
                          f"critical path: CLK rising to qb falling, series pair at equivalent "
                          f"width {um(series_width(stack))}"))
    devices.append(Device("MPY", "pfet_01v8_hvt", "qb", "y", "VPWR", "VPB", unit_pmos * drive,
                          f"critical path: y falling to qb rising, the unit pMOS {um(unit_pmos)} "
                          f"times drive {drive}"))

    # second stage: y precharged by CLK low, discharged through x over the clocked foot
    log.append(f"{cell} MNX, MNC2: choice, x gates the device next to y, so a low x keeps y "
               f"from sharing charge with n2 when CLK rises")
    # y must fall before the third stage, which conducts from the same clock edge while y is
    # still precharged, draws qb down when a 0 is captured again
    log.append(f"{cell} MNX, MNC2: choice, the second stage is taken at twice the critical pair, "
               f"because y races the clocked stack of qb whenever a 0 is kept; in schematic runs "
               f"at tt with Q on 0.5 fF, Q glitched by 27 % of VDD at a 50 ps CLK slew and by the "
               f"whole swing at 1.5 ns with the pair at 0.84 um, and by 5 % and 2 % at 1.68 um")
    race = [2 * width for width in stack]
    devices.append(Device("MNX", "nfet_01v8", "y", "x", "n2", "VNB", race[0],
                          f"critical path and race: CLK rising to y falling, twice the series "
                          f"pair at equivalent width {um(series_width(stack))}"))
    devices.append(Device("MNC2", "nfet_01v8", "n2", "CLK", "VGND", "VNB", race[1],
                          f"critical path and race: CLK rising to y falling, twice the series "
                          f"pair at equivalent width {um(series_width(stack))}"))
    log.append(f"{cell} MPP: choice, the precharge device of y is open in the rules and is taken "
               f"as one non-critical device at the unit pMOS over the skew ratio (the denser choice)")
    precharge = skew_width(unit_pmos, ratio, f"{cell} MPP", log)
    devices.append(Device("MPP", "pfet_01v8_hvt", "y", "CLK", "VPWR", "VPB", precharge,
                          f"precharge as one non-critical device: unit pMOS {um(unit_pmos)} over "
                          f"skew ratio {ratio}"))

    # first stage: x follows !D while CLK is low; it sets the setup time, not CLK to Q
    log.append(f"{cell} MPD, MPC, MND: choice, the first stage sets the setup time and not the "
               f"critical path, so it is sized as a non-critical network over the skew ratio; "
               f"the clocked pMOS sits next to x so that p1 cannot lift a low x while CLK is high")
    rise = skew_width(unit_pmos * 2, ratio, f"{cell} MPD, MPC", log)
    devices.append(Device("MPD", "pfet_01v8_hvt", "p1", "D", "VPWR", "VPB", rise,
                          f"non-critical: x rising, balanced stack of 2 {um(unit_pmos * 2)} over "
                          f"skew ratio {ratio}"))
    devices.append(Device("MPC", "pfet_01v8_hvt", "x", "CLK", "p1", "VPB", rise,
                          f"non-critical: x rising, balanced stack of 2 {um(unit_pmos * 2)} over "
                          f"skew ratio {ratio}"))
    # keeper of x while CLK is high
    log.append(f"{cell} MPK: choice, x floats high while CLK is high after a 0 is captured, and "
               f"the falling y and n2 pull it down through the gate of MNX, to 62 % of VDD at tt in a "
               f"schematic run of the retention bench; a pMOS from p1 to x gated by y holds it, and "
               f"since it draws through MPD it lets go as D rises and leaves x to MND")
    keeper = keeper_width(UNIT_NMOS, f"{cell} MPK", log)
    devices.append(Device("MPK", "pfet_01v8_hvt", "x", "y", "p1", "VPB", keeper,
                          f"keeper: 10 % of the fought MND {um(UNIT_NMOS)}, at least the minimum"))
    fall = skew_width(UNIT_NMOS, ratio, f"{cell} MND", log)
    devices.append(Device("MND", "nfet_01v8", "x", "D", "VGND", "VNB", fall,
                          f"non-critical: x falling, unit nMOS {um(UNIT_NMOS)} over skew ratio {ratio}"))

    for device in devices:
        device.split()
    return devices


CELLS = (
    CellSpec(name="dp_tspcdff_1", family="tspcdff",
             description="Positive-edge true single-phase clock register with a static output "
                         "inverter. Q takes D at CLK rising; qb and x float in one clock phase.",
             ports=("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"),
             outputs=("Q",),
             clocks=("CLK",), counterpart="sky130_fd_sc_hd__dfxtp_1", drive=1, sizer=size_tspcdff,
             p_strips=(("MPP", "MPO", "MPO", "MPY", "MPY", "MPD", "MPC", "MPK"),),
             n_strips=(("MNO", "MNC2", "MNX", "MNX", "MNC2", "MNY", "MNC3", "MNC3", "MNY", "MND"),
                       ("MNC2", "MNX"))),
)
