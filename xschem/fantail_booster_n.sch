v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} -20 0 0 0 {name=M1 model=pfet_01v8 spiceprefix=X W=37.5 L=0.5 nf=5 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} -370 160 0 0 {name=M2 model=pfet_01v8 spiceprefix=X W=60 L=0.75 nf=12 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 370 160 0 1 {name=M3 model=pfet_01v8 spiceprefix=X W=60 L=0.75 nf=12 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -330 320 0 1 {name=M4 model=nfet_01v8 spiceprefix=X W=4 L=1.5 nf=2 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 330 320 0 0 {name=M5 model=nfet_01v8 spiceprefix=X W=4 L=1.5 nf=2 mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -378.0 690 0 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=2 L=2 MF=1}
N 0 80 -350 80 {}
N -350 80 -350 130 {}
N 0 80 350 80 {}
N 350 80 350 130 {}
N 0 30 0 80 {}
N -350 190 -350 290 {}
N 350 190 350 290 {}
N -310 320 310 320 {}
N -310 320 -310 240 {}
N -310 240 -350 240 {}
N 0 -30 0 -110 {}
N -350 350 -350 430 {}
N 350 350 350 430 {}
N -618.0 -110 511.6 -110 {}
N -618.0 430 511.6 430 {}
N -350 160 -260 160 {}
N 350 160 260 160 {}
N 0 0 90 0 {}
N 350 240 410 240 {}
N -378.0 660 -378.0 640 {}
N -350 320 -440 320 {}
N 350 320 440 320 {}
N -378.0 720 -378.0 740 {}
C {iopin.sym} -818.0 -242 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -818.0 866 0 0 {name=p_vss lab=vss}
C {iopin.sym} -918.0 -122 0 1 {name=p_sense lab=sense}
C {iopin.sym} -918.0 -62 0 1 {name=p_ref lab=ref}
C {iopin.sym} 771.6 -122 0 0 {name=p_out lab=out}
C {iopin.sym} -918.0 -2 0 1 {name=p_bias lab=bias}
T {fantail_booster_n} -658.0 -352 0 0 0.6 0.6 {}
T {0.15 mA at 4 uA/um} 100 12 0 0 0.2 0.2 {layer=4}
T {well at the tail takes 0.11 V of
body effect off Vsg, which the
tail needs at ss_cold; not wider,
its gate loads the fold node} -250 172 0 0 0.2 0.2 {layer=4}
T {matches XM2} 188 172 0 0 0.2 0.2 {layer=4}
T {narrow, so its gm and noise stay
under the inputs'; L=1.5 puts its
pole near 600 MHz} -618 332 0 0 0.2 0.2 {layer=4}
T {matches XM4} 450 332 0 0 0.2 0.2 {layer=4}
T {not placed by the drawing rules} -618.0 570 0 0 0.35 0.35 {layer=8}
T {the smallest MIM square, about
10 fF: booster_n now crosses over
near the hold loop, and a 4 um
square cost it 12 MHz at ss_cold} -278 666 0 0 0.2 0.2 {layer=4}
C {lab_pin.sym} 0 80 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -260 160 0 1 {name=l2 lab=tail}
C {lab_pin.sym} 260 160 0 0 {name=l3 lab=tail}
C {lab_pin.sym} -40 0 0 0 {name=l4 lab=bias}
C {lab_pin.sym} -618.0 -110 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 90 0 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} -390 160 0 0 {name=l7 lab=ref}
C {lab_pin.sym} 410 240 0 1 {name=l8 lab=out}
C {lab_pin.sym} -378.0 640 0 1 {name=l9 lab=out}
C {lab_pin.sym} 390 160 0 1 {name=l10 lab=sense}
C {lab_pin.sym} -618.0 430 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -440 320 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 440 320 0 1 {name=l13 lab=vss}
C {lab_pin.sym} -378.0 740 0 1 {name=l14 lab=vss}
