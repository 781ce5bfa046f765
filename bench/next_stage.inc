* next stage: 1 pF a side that samples in hold and is reset to `mid` (vcm) in track

.subckt next_stage_switch out cap on on_b vdd vss
Xsample_n out on cap vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xsample_p out on_b cap vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
.ends next_stage_switch

.subckt next_stage out on on_b mid vdd vss
Xsample out cap on on_b vdd vss next_stage_switch
Xreset_n cap on_b mid vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Cnext cap vss 1p
.ends next_stage
