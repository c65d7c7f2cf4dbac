# Sizer of the footed low-skew MS-CMOS NOR4 family
from dense_pulse.sizing import (MINIMUM, SETTLE_PASSES, SKEW_RATIO, UNIT_NMOS, CellSpec, Device,
                                SizingError, footer_width, series_width, skew_width, um,
                                widen_path)

def size_msnor4f(cell, unit_pmos, drive, log):
    """Footed low-skew MS-CMOS NOR4: data nMOS over a clocked footer, precharge pMOS, pull-up stack."""
    target = UNIT_NMOS * drive
    inputs = "ABCD"
    ratio = SKEW_RATIO["ms"]

    # critical network, each input in series with the footer
    data = target
    footer = footer_width(0, [data] * len(inputs))
    for _ in range(SETTLE_PASSES):
        data, footer = widen_path([data, footer], target)
        raised = footer_width(footer, [data] * len(inputs))
        if raised == footer:
            break
        footer = raised
    else:
        raise SizingError(f"{cell}: footer and data devices did not settle in {SETTLE_PASSES} passes")
    equivalent = series_width([data, footer])
    log.append(f"{cell} MNA to MND, MNF: choice, each input-footer path is widened by one common "
               f"factor, so the footer stays at half of the inputs it serves")

    devices = [Device(f"MN{name}", "nfet_01v8", "Y", name, "foot", "VNB", data,
                      f"critical path: series with MNF, equivalent width {um(equivalent)}")
               for name in inputs]
    devices.append(Device("MNF", "nfet_01v8", "foot", "CLK", "VGND", "VNB", footer,
                          f"footer: at least half of MNA to MND ({um(data * len(inputs))}), "
                          f"critical path with each input at equivalent width {um(equivalent)}"))

    # precharge, left open by the rules
    log.append(f"{cell} MPP: choice, the precharge device is open in the rules and is taken as one "
               f"non-critical device at the unit pMOS over the skew ratio (the denser choice)")
    precharge = skew_width(unit_pmos, ratio, f"{cell} MPP", log)
    devices.append(Device("MPP", "pfet_01v8_hvt", "Y", "CLK", "VPWR", "VPB", precharge,
                          f"precharge as one non-critical device: unit pMOS {um(unit_pmos)} "
                          f"over skew ratio {ratio}, at least {um(MINIMUM)}"))

    # non-critical pull-up stack
    balanced = unit_pmos * len(inputs)
    stack = [("MPA", "k1", "A", "VPWR"), ("MPB", "k2", "B", "k1"),
             ("MPC", "k3", "C", "k2"), ("MPD", "Y", "D", "k3")]
    for name, drain, gate, source in stack:
        width = skew_width(balanced, ratio, f"{cell} {name}", log)
        devices.append(Device(name, "pfet_01v8_hvt", drain, gate, source, "VPB", width,
                              f"non-critical stack of {len(inputs)}: balanced {um(balanced)} "
                              f"over skew ratio {ratio}, at least {um(MINIMUM)}"))

    for device in devices:
        device.split()
    return devices


CELLS = (
    CellSpec(name="dp_msnor4f_1", family="msnor4f",
             description="Footed low-skew MS-CMOS NOR4. Y is the NOR of A to D while CLK is high "
                         "and is precharged high while CLK is low.",
             ports=("A", "B", "C", "D", "CLK", "VGND", "VNB", "VPB", "VPWR", "Y"),
             outputs=("Y",),
             clocks=("CLK",), counterpart="sky130_fd_sc_hd__nor4_1", drive=1, sizer=size_msnor4f,
             p_strips=(("MPP", "MPD", "MPD"), ("MPC", "MPC"), ("MPB", "MPB", "MPA", "MPA")),
             n_strips=(("MNF", "MNF"), ("MND", "MNC"), ("MNB", "MNA"))),
    CellSpec(name="dp_msnor4f_2", family="msnor4f",
             description="Footed low-skew MS-CMOS NOR4 of drive 2, with twice the critical network "
                         "and footer of dp_msnor4f_1.",
             ports=("A", "B", "C", "D", "CLK", "VGND", "VNB", "VPB", "VPWR", "Y"),
             outputs=("Y",),
             clocks=("CLK",), counterpart="sky130_fd_sc_hd__nor4_2", drive=2, sizer=size_msnor4f,
             p_strips=(("MPP", "MPD", "MPD"), ("MPC", "MPC"), ("MPB", "MPB", "MPA", "MPA")),
             n_strips=(("MNF", "MNF", "MNF", "MNF"),
                       ("MND", "MND", "MNC", "MNC", "MNB", "MNB", "MNA", "MNA"))),
)
