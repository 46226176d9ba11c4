* Two small cells in the kit's style, for the pin load tests

.subckt small_inv A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt small_buf A VGND VNB VPB VPWR X
X0 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X2 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 VGND mid X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 VPWR mid X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt small_long A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=500000u l=300000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=500000u l=150000u
.ends

.subckt small_tie VGND VNB VPB VPWR HI LO
XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u
XR1 HI VPWR sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends
