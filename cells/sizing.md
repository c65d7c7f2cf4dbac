<!-- Written by `python -m dense_pulse.sizing` from the sizing rules; do not edit. -->
# Sizing report

Widths are in um. The unit nMOS is 0.42 um and the unit pMOS is 1.38 um, from tech/unit_pmos.toml. Every minimum device and every open choice is listed in cells/sizing.log.

Each row is folded into diffusion strips with every source and drain contacted. A strip of g gates is 2 x 0.285 + 0.15 + (g - 1) x 0.43 um long (strip ends, gate length, contacted poly pitch), strips stand 0.27 um apart and the outer strips 0.135 um from each cell edge. The busier row sets the width, rounded up to whole 0.46 um sites.

## dp_msnand4_1

Unfooted high-skew MS-CMOS NAND4. Y is the NAND of A to D while CLK is high and is precharged low while CLK is low, when every input must be high.

| device | type | drain | gate | source | width | fingers | rule |
|---|---|---|---|---|---|---|---|
| MPA | pfet_01v8_hvt | Y | A | VPWR | 1.38 | 2 x 0.69 | critical path: one device, the unit pMOS 1.38 times drive 1 |
| MPB | pfet_01v8_hvt | Y | B | VPWR | 1.38 | 2 x 0.69 | critical path: one device, the unit pMOS 1.38 times drive 1 |
| MPC | pfet_01v8_hvt | Y | C | VPWR | 1.38 | 2 x 0.69 | critical path: one device, the unit pMOS 1.38 times drive 1 |
| MPD | pfet_01v8_hvt | Y | D | VPWR | 1.38 | 2 x 0.69 | critical path: one device, the unit pMOS 1.38 times drive 1 |
| MNA | nfet_01v8 | Y | A | s1 | 0.42 | 1 x 0.42 | non-critical stack of 4: balanced 1.68 over skew ratio 4, at least 0.42 |
| MNB | nfet_01v8 | s1 | B | s2 | 0.42 | 1 x 0.42 | non-critical stack of 4: balanced 1.68 over skew ratio 4, at least 0.42 |
| MNC | nfet_01v8 | s2 | C | s3 | 0.42 | 1 x 0.42 | non-critical stack of 4: balanced 1.68 over skew ratio 4, at least 0.42 |
| MND | nfet_01v8 | s3 | D | VGND | 0.42 | 1 x 0.42 | non-critical stack of 4: balanced 1.68 over skew ratio 4, at least 0.42 |
| MNP | nfet_01v8 | Y | CLKB | VGND | 0.42 | 1 x 0.42 | precharge as one non-critical device: unit nMOS 0.42 over skew ratio 4, at least 0.42 |
| MNI | nfet_01v8 | CLKB | CLK | VGND | 0.42 | 1 x 0.42 | clock inverter: minimum device, it drives only MNP |
| MPI | pfet_01v8_hvt | CLKB | CLK | VPWR | 0.42 | 1 x 0.42 | clock inverter: minimum device, it drives only MNP |

The p row is folded as [CLKB] MPI [VPWR] MPA [Y] MPA [VPWR] MPB [Y] MPB [VPWR] MPC [Y] MPC [VPWR] MPD [Y] MPD [VPWR], the n row as [CLKB] MNI [VGND] MNP [Y] MNA [s1] MNB [s2] MNC [s3] MND [VGND]. The p row is the busier one.

| width | sites | um |
|---|---|---|
| estimated from the p row | 10 | 4.43 |
| sky130_fd_sc_hd__nand4_1 | 5 | 2.30 |
| drawn layout (LEF) | 10 | 4.60 |

## dp_msnor4f_1

Footed low-skew MS-CMOS NOR4. Y is the NOR of A to D while CLK is high and is precharged high while CLK is low.

| device | type | drain | gate | source | width | fingers | rule |
|---|---|---|---|---|---|---|---|
| MNA | nfet_01v8 | Y | A | foot | 0.63 | 1 x 0.63 | critical path: series with MNF, equivalent width 0.42 |
| MNB | nfet_01v8 | Y | B | foot | 0.63 | 1 x 0.63 | critical path: series with MNF, equivalent width 0.42 |
| MNC | nfet_01v8 | Y | C | foot | 0.63 | 1 x 0.63 | critical path: series with MNF, equivalent width 0.42 |
| MND | nfet_01v8 | Y | D | foot | 0.63 | 1 x 0.63 | critical path: series with MNF, equivalent width 0.42 |
| MNF | nfet_01v8 | foot | CLK | VGND | 1.26 | 2 x 0.63 | footer: at least half of MNA to MND (2.52), critical path with each input at equivalent width 0.42 |
| MPP | pfet_01v8_hvt | Y | CLK | VPWR | 0.42 | 1 x 0.42 | precharge as one non-critical device: unit pMOS 1.38 over skew ratio 4, at least 0.42 |
| MPA | pfet_01v8_hvt | k1 | A | VPWR | 1.38 | 2 x 0.69 | non-critical stack of 4: balanced 5.52 over skew ratio 4, at least 0.42 |
| MPB | pfet_01v8_hvt | k2 | B | k1 | 1.38 | 2 x 0.69 | non-critical stack of 4: balanced 5.52 over skew ratio 4, at least 0.42 |
| MPC | pfet_01v8_hvt | k3 | C | k2 | 1.38 | 2 x 0.69 | non-critical stack of 4: balanced 5.52 over skew ratio 4, at least 0.42 |
| MPD | pfet_01v8_hvt | Y | D | k3 | 1.38 | 2 x 0.69 | non-critical stack of 4: balanced 5.52 over skew ratio 4, at least 0.42 |

The p row is folded as [VPWR] MPP [Y] MPD [k3] MPD [Y] | [k3] MPC [k2] MPC [k3] | [k1] MPB [k2] MPB [k1] MPA [VPWR] MPA [k1], the n row as [foot] MNF [VGND] MNF [foot] | [Y] MND [foot] MNC [Y] | [Y] MNB [foot] MNA [Y]. The p row is the busier one.

| width | sites | um |
|---|---|---|
| estimated from the p row | 13 | 5.55 |
| sky130_fd_sc_hd__nor4_1 | 5 | 2.30 |
| drawn layout (LEF) | 13 | 5.98 |

## dp_msnor4f_2

Footed low-skew MS-CMOS NOR4 of drive 2, with twice the critical network and footer of dp_msnor4f_1.

| device | type | drain | gate | source | width | fingers | rule |
|---|---|---|---|---|---|---|---|
| MNA | nfet_01v8 | Y | A | foot | 1.26 | 2 x 0.63 | critical path: series with MNF, equivalent width 0.84 |
| MNB | nfet_01v8 | Y | B | foot | 1.26 | 2 x 0.63 | critical path: series with MNF, equivalent width 0.84 |
| MNC | nfet_01v8 | Y | C | foot | 1.26 | 2 x 0.63 | critical path: series with MNF, equivalent width 0.84 |
| MND | nfet_01v8 | Y | D | foot | 1.26 | 2 x 0.63 | critical path: series with MNF, equivalent width 0.84 |
| MNF | nfet_01v8 | foot | CLK | VGND | 2.52 | 4 x 0.63 | footer: at least half of MNA to MND (5.04), critical path with each input at equivalent width 0.84 |
| MPP | pfet_01v8_hvt | Y | CLK | VPWR | 0.42 | 1 x 0.42 | precharge as one non-critical device: unit pMOS 1.38 over skew ratio 4, at least 0.42 |
| MPA | pfet_01v8_hvt | k1 | A | VPWR | 1.38 | 2 x 0.69 | non-critical stack of 4: balanced 5.52 over skew ratio 4, at least 0.42 |
| MPB | pfet_01v8_hvt | k2 | B | k1 | 1.38 | 2 x 0.69 | non-critical stack of 4: balanced 5.52 over skew ratio 4, at least 0.42 |
| MPC | pfet_01v8_hvt | k3 | C | k2 | 1.38 | 2 x 0.69 | non-critical stack of 4: balanced 5.52 over skew ratio 4, at least 0.42 |
| MPD | pfet_01v8_hvt | Y | D | k3 | 1.38 | 2 x 0.69 | non-critical stack of 4: balanced 5.52 over skew ratio 4, at least 0.42 |

The p row is folded as [VPWR] MPP [Y] MPD [k3] MPD [Y] | [k3] MPC [k2] MPC [k3] | [k1] MPB [k2] MPB [k1] MPA [VPWR] MPA [k1], the n row as [foot] MNF [VGND] MNF [foot] MNF [VGND] MNF [foot] | [Y] MND [foot] MND [Y] MNC [foot] MNC [Y] MNB [foot] MNB [Y] MNA [foot] MNA [Y]. The n row is the busier one.

| width | sites | um |
|---|---|---|
| estimated from the n row | 14 | 6.28 |
| sky130_fd_sc_hd__nor4_2 | 10 | 4.60 |
| drawn layout (LEF) | 14 | 6.44 |
