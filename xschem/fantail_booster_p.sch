v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} -20 320 0 0 {name=M1 model=nfet_01v8 spiceprefix=X W=52.5 L=1 nf=7 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -390 160 0 0 {name=M2 model=nfet_01v8 spiceprefix=X W=96 L=0.75 nf=12 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 390 160 0 1 {name=M3 model=nfet_01v8 spiceprefix=X W=96 L=0.75 nf=12 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -350 0 0 1 {name=M4 model=pfet_01v8_lvt spiceprefix=X W=144 L=1 nf=18 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 350 0 0 0 {name=M5 model=pfet_01v8_lvt spiceprefix=X W=144 L=1 nf=18 mult=1}
N 0 240 -370 240 {}
N -370 240 -370 190 {}
N 0 240 370 240 {}
N 370 240 370 190 {}
N 0 290 0 240 {}
N -370 130 -370 30 {}
N 370 130 370 30 {}
N -330 0 330 0 {}
N -330 0 -330 80 {}
N -330 80 -370 80 {}
N 0 350 0 430 {}
N -370 -30 -370 -110 {}
N 370 -30 370 -110 {}
N -638.0 -110 531.6 -110 {}
N -638.0 430 531.6 430 {}
N 0 320 90 320 {}
N -370 160 -280 160 {}
N 370 160 280 160 {}
N 370 80 430 80 {}
N -370 0 -460 0 {}
N 370 0 460 0 {}
C {iopin.sym} -838.0 -242 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -838.0 550 0 0 {name=p_vss lab=vss}
C {iopin.sym} -938.0 -122 0 1 {name=p_sense lab=sense}
C {iopin.sym} -938.0 -62 0 1 {name=p_ref lab=ref}
C {iopin.sym} 791.6 -122 0 0 {name=p_out lab=out}
C {iopin.sym} -938.0 -2 0 1 {name=p_bias lab=bias}
T {fantail_booster_p} -678.0 -352 0 0 0.6 0.6 {}
T {0.26 mA at 5 uA/um, wide for the
tail's headroom at fs_hot} 100 332 0 0 0.2 0.2 {layer=4}
T {wide, near weak inversion: its gm
against about 1 pF of cascode gate
sets the crossover. At 0.75 um it
gives more gm than at 1 um for the
same gain, which the mirror's gds
sets. Vgs less Vdsat must stay 50 mV
over the cascode's Vsg at sf_cold} -270 172 0 0 0.2 0.2 {layer=4}
T {matches XM2} 208 172 0 0 0.2 0.2 {layer=4}
T {a fifth of the gate area of 384/2,
so its pole (140 to 220 MHz) sits
above the hold loop's crossover.
Not shorter: at fs_hot the output
device keeps 0.43 V, and its gds
sets the gain} -638 12 0 0 0.2 0.2 {layer=4}
T {matches XM4} 470 12 0 0 0.2 0.2 {layer=4}
C {lab_pin.sym} -40 320 0 0 {name=l1 lab=bias}
C {lab_pin.sym} -638.0 430 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 90 320 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -280 160 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 280 160 0 0 {name=l5 lab=vss}
C {lab_pin.sym} -410 160 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 430 80 0 1 {name=l7 lab=out}
C {lab_pin.sym} 410 160 0 1 {name=l8 lab=sense}
C {lab_pin.sym} -638.0 -110 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -460 0 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 460 0 0 1 {name=l11 lab=vdd}
