v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} -20 0 0 0 {name=M1 model=pfet_01v8 spiceprefix=X W=200 L=0.5 nf=100 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 160 0 1 {name=M2 model=pfet_01v8_lvt spiceprefix=X W=540 L=0.5 nf=54 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -360 160 0 0 {name=M3 model=pfet_01v8_lvt spiceprefix=X W=540 L=0.5 nf=54 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -820 480 0 0 {name=M4 model=nfet_01v8 spiceprefix=X W=224 L=1.5 nf=112 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 820 480 0 1 {name=M5 model=nfet_01v8 spiceprefix=X W=224 L=1.5 nf=112 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -820 320 0 0 {name=M6 model=nfet_01v8_lvt spiceprefix=X W=240 L=0.75 nf=24 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 320 0 1 {name=M7 model=nfet_01v8_lvt spiceprefix=X W=240 L=0.75 nf=24 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -820 160 0 0 {name=M8 model=pfet_01v8_lvt spiceprefix=X W=1024 L=0.5 nf=64 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 160 0 1 {name=M9 model=pfet_01v8_lvt spiceprefix=X W=1024 L=0.5 nf=64 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} -820 0 0 0 {name=M10 model=pfet_01v8 spiceprefix=X W=288 L=1 nf=144 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} -1260 0 0 0 {name=M11 model=pfet_01v8 spiceprefix=X W=288 L=1 nf=144 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 820 0 0 1 {name=M12 model=pfet_01v8 spiceprefix=X W=288 L=1 nf=144 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 1 {name=M13 model=pfet_01v8 spiceprefix=X W=288 L=1 nf=144 mult=1}
N 0 30 0 80 {}
N 0 80 -340 80 {}
N -340 80 -340 130 {}
N 0 80 340 80 {}
N 340 80 340 130 {}
N 0 -30 0 -110 {}
N -800 30 -800 130 {}
N -800 190 -800 290 {}
N -800 350 -800 450 {}
N -800 -30 -800 -110 {}
N -800 510 -800 590 {}
N -1240 30 -1240 80 {}
N -1240 80 -800 80 {}
N -1240 -30 -1240 -110 {}
N -340 190 -340 400 {}
N -340 400 -800 400 {}
N 800 30 800 130 {}
N 800 190 800 290 {}
N 800 350 800 450 {}
N 800 -30 800 -110 {}
N 800 510 800 590 {}
N 1240 30 1240 80 {}
N 1240 80 800 80 {}
N 1240 -30 1240 -110 {}
N 340 190 340 400 {}
N 340 400 800 400 {}
N -1300 -110 1300 -110 {}
N -1300 590 1300 590 {}
N 340 160 250 160 {}
N -340 160 -250 160 {}
N 0 0 90 0 {}
N -800 0 -710 0 {}
N -1240 0 -1150 0 {}
N 800 0 710 0 {}
N 1240 0 1150 0 {}
N 800 400 920 400 {}
N -800 400 -920 400 {}
N -800 480 -710 480 {}
N 800 480 710 480 {}
N -800 320 -710 320 {}
N 800 320 710 320 {}
N -800 240 -920 240 {}
N 800 240 920 240 {}
N -800 160 -710 160 {}
N 800 160 710 160 {}
C {iopin.sym} -1500 -242 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -1500 710 0 0 {name=p_vss lab=vss}
C {iopin.sym} -1600 -122 0 1 {name=p_inp lab=inp}
C {iopin.sym} -1600 -62 0 1 {name=p_inn lab=inn}
C {iopin.sym} 1590 -122 0 0 {name=p_outp lab=outp}
C {iopin.sym} 1590 -62 0 0 {name=p_outn lab=outn}
C {iopin.sym} -1600 -2 0 1 {name=p_cmfb lab=cmfb}
C {iopin.sym} -1600 58 0 1 {name=p_vbp_tail lab=vbp_tail}
C {iopin.sym} -1600 118 0 1 {name=p_vbn lab=vbn}
C {iopin.sym} -1600 178 0 1 {name=p_vbp lab=vbp}
C {iopin.sym} -1600 238 0 1 {name=p_gn_p lab=gn_p}
C {iopin.sym} -1600 298 0 1 {name=p_gn_n lab=gn_n}
C {iopin.sym} -1600 358 0 1 {name=p_gp_p lab=gp_p}
C {iopin.sym} -1600 418 0 1 {name=p_gp_n lab=gp_n}
C {iopin.sym} 1590 -2 0 0 {name=p_xn_p lab=xn_p}
C {iopin.sym} 1590 58 0 0 {name=p_xn_n lab=xn_n}
C {iopin.sym} 1590 118 0 0 {name=p_xp_p lab=xp_p}
C {iopin.sym} 1590 178 0 0 {name=p_xp_n lab=xp_n}
C {iopin.sym} -1600 478 0 1 {name=p_vwell lab=vwell}
T {fantail_folded} -1340 -352 0 0 0.6 0.6 {}
T {0.9 mA; 2 um fingers like its
reference} 100 12 0 0 0.2 0.2 {layer=4}
T {gm/Id near 12, 5.4 mS at 0.45 mA} 61 172 0 0 0.2 0.2 {layer=4}
T {matches XM2} -240 172 0 0 0.2 0.2 {layer=4}
T {0.975 mA at 0.2 V Vdsat at tt,
0.25 V at fs_hot; L=1.5, since its
gds near the knee sets the fold-
node resistance} -700 492 0 0 0.2 0.2 {layer=4}
T {matches XM4} 638 492 0 0 0.2 0.2 {layer=4}
T {L=0.75 for gm*ro, at Vdsat near
0.15 V at fs_hot} -700 332 0 0 0.2 0.2 {layer=4}
T {matches XM6} 638 332 0 0 0.2 0.2 {layer=4}
T {well about 0.55 V under its source
and a low current density put Vsg
at 0.55 V at sf_cold, where
booster_p needs it under 0.68 V} -700 172 0 0 0.2 0.2 {layer=4}
T {matches XM8} 638 172 0 0 0.2 0.2 {layer=4}
T {fixed part; L=1 for the upper
output resistance, wide for Vdsat
near 0.2 V at the hot corners} -700 12 0 0 0.2 0.2 {layer=4}
T {CMFB part, half the source, so
+-5 mV on the references moves the
held common mode under 40 mV} -1140 12 0 0 0.2 0.2 {layer=4}
T {matches XM10} 633 12 0 0 0.2 0.2 {layer=4}
T {matches XM11} 1073 12 0 0 0.2 0.2 {layer=4}
C {lab_pin.sym} 0 80 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 250 160 0 0 {name=l2 lab=tail}
C {lab_pin.sym} -250 160 0 1 {name=l3 lab=tail}
C {lab_pin.sym} -40 0 0 0 {name=l4 lab=vbp_tail}
C {lab_pin.sym} -1300 -110 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 90 0 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} -710 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -1150 0 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 710 0 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1150 0 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 920 400 0 1 {name=l11 lab=xn_n}
C {lab_pin.sym} 380 160 0 1 {name=l12 lab=inp}
C {lab_pin.sym} -920 400 0 0 {name=l13 lab=xn_p}
C {lab_pin.sym} -380 160 0 0 {name=l14 lab=inn}
C {lab_pin.sym} -840 480 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} 840 480 0 1 {name=l16 lab=vbn}
C {lab_pin.sym} -1300 590 0 0 {name=l17 lab=vss}
C {lab_pin.sym} -710 480 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 710 480 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -710 320 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 710 320 0 0 {name=l21 lab=vss}
C {lab_pin.sym} -920 240 0 0 {name=l22 lab=outp}
C {lab_pin.sym} -840 320 0 0 {name=l23 lab=gn_p}
C {lab_pin.sym} 920 240 0 1 {name=l24 lab=outn}
C {lab_pin.sym} 840 320 0 1 {name=l25 lab=gn_n}
C {lab_pin.sym} -840 160 0 0 {name=l26 lab=gp_p}
C {lab_pin.sym} -1240 80 0 0 {name=l27 lab=xp_p}
C {lab_pin.sym} -710 160 0 1 {name=l28 lab=vwell}
C {lab_pin.sym} 710 160 0 0 {name=l29 lab=vwell}
C {lab_pin.sym} 840 160 0 1 {name=l30 lab=gp_n}
C {lab_pin.sym} 1240 80 0 1 {name=l31 lab=xp_n}
C {lab_pin.sym} -840 0 0 0 {name=l32 lab=vbp}
C {lab_pin.sym} 840 0 0 1 {name=l33 lab=vbp}
C {lab_pin.sym} -1280 0 0 0 {name=l34 lab=cmfb}
C {lab_pin.sym} 1280 0 0 1 {name=l35 lab=cmfb}
