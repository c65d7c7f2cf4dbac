* Written by `python -m dense_pulse.sizing` (dense_pulse.schematic) from dp_msnor4f_2.sizes.toml; do not edit.
.subckt dp_msnor4f_2 A B C D CLK VGND VNB VPB VPWR Y
XMNA_0 Y A foot VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMNA_1 Y A foot VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMNB_0 Y B foot VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMNB_1 Y B foot VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMNC_0 Y C foot VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMNC_1 Y C foot VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMND_0 Y D foot VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMND_1 Y D foot VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMNF_0 foot CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMNF_1 foot CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMNF_2 foot CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMNF_3 foot CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMPP Y CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPA_0 k1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMPA_1 k1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMPB_0 k2 B k1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMPB_1 k2 B k1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMPC_0 k3 C k2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMPC_1 k3 C k2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMPD_0 Y D k3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMPD_1 Y D k3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
.ends
