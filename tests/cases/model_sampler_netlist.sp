* the capacitors of fantail_sampler as its netlist gives them, devices left out
.subckt fantail_sampler vdd vss inp inn outp outn sump sumn vcmi p1 p1e p1r p2
XC1 sump plate_p sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 mf=1 m=1
XC2 sumn plate_n sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 mf=1 m=1
XC3 sump vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mf=1 m=1
XC4 sumn vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mf=1 m=1
XC5 plate_p vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mf=1 m=1
XC6 plate_n vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mf=1 m=1
.ends fantail_sampler
