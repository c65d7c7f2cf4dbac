* Written by `python -m dense_pulse.sizing` (dense_pulse.schematic) from dp_pe4di_1.sizes.toml; do not edit.
.subckt dp_pe4di_1 D0 D1 D2 D3 N CLK VGND VNB VPB VPWR EP0 EP1 EP2 EP3
XMND0 x0 D0 foot VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMND1 x1 D1 s1 VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMND2 x2 D2 s2 VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMND3 x3 D3 s3 VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMNZ1 s1 x0 foot VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMNZ2 s2 x1 s1 VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMNZ3 s3 x2 s2 VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMNF_0 foot CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMNF_1 foot CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMPP0 x0 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPP1 x1 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPP2 x2 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPP3 x3 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNN0 EP0 N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNN1 EP1 N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNN2 EP2 N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNN3 EP3 N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNX0 EP0 x0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNX1 EP1 x1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNX2 EP2 x2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNX3 EP3 x3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPN0 k0 N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMPX0 EP0 x0 k0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMPN1 k1 N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMPX1 EP1 x1 k1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMPN2 k2 N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMPX2 EP2 x2 k2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMPN3 k3 N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMPX3 EP3 x3 k3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.69 l=0.15
XMPK0 x0 EP0 k0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPK1 x1 EP1 k1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPK2 x2 EP2 k2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPK3 x3 EP3 k3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
