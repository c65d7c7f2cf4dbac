* Written by `python -m dense_pulse.sizing` (dense_pulse.schematic) from dp_msnand4_1.sizes.toml; do not edit.
.subckt dp_msnand4_1 A B C D CLK VGND VNB VPB VPWR Y
XMPA_0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMPA_1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMPB_0 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMPB_1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMPC_0 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMPC_1 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMPD_0 Y D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMPD_1 Y D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMNA Y A s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB s1 B s2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC s2 C s3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMND s3 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNP Y CLKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNI CLKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPI CLKB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
