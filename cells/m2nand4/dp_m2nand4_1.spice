* Written by `python -m dense_pulse.sizing` (dense_pulse.schematic) from dp_m2nand4_1.sizes.toml; do not edit.
.subckt dp_m2nand4_1 L0 L1 L2 L3 CLK VGND VNB VPB VPWR Y0 Y1 Y2 Y3
XMP00_0 Y0 L0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMP00_1 Y0 L0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMP10_0 Y1 L0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMP10_1 Y1 L0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMP11_0 Y1 L1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMP11_1 Y1 L1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMP20_0 Y2 L0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMP20_1 Y2 L0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMP21_0 Y2 L1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMP21_1 Y2 L1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMP22_0 Y2 L2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMP22_1 Y2 L2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMP30_0 Y3 L0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMP30_1 Y3 L0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMP31_0 Y3 L1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMP31_1 Y3 L1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMP32_0 Y3 L2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMP32_1 Y3 L2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMP33_0 Y3 L3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMP33_1 Y3 L3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMN3_0 Y3 L3 Y2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3_1 Y3 L3 Y2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2_0 Y2 L2 Y1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2_1 Y2 L2 Y1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1_0 Y1 L1 Y0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1_1 Y1 L1 Y0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN0_0 Y0 L0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN0_1 Y0 L0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNP0 Y0 CLKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNP1 Y1 CLKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNP2 Y2 CLKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNP3 Y3 CLKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNI CLKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPI CLKB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
