v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 110 0 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=13.2 L=13.2 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 882.0 110 0 1 {name=C2 model=cap_mim_m3_1 spiceprefix=X W=13.2 L=13.2 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 409.2 110 0 0 {name=C5 model=cap_mim_m3_1 spiceprefix=X W=9.9 L=9.9 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1122.0 110 0 0 {name=C3 model=cap_mim_m3_1 spiceprefix=X W=13.2 L=13.2 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600.3999999999999 110 0 1 {name=C4 model=cap_mim_m3_1 spiceprefix=X W=13.2 L=13.2 MF=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 70 590 0 0 {name=M1 model=nfet_01v8_lvt spiceprefix=X W=3 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 410 590 2 0 {name=M2 model=pfet_01v8_lvt spiceprefix=X W=6 L=0.35 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 590 590 0 0 {name=M3 model=nfet_01v8_lvt spiceprefix=X W=3 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 930 590 2 0 {name=M4 model=pfet_01v8_lvt spiceprefix=X W=6 L=0.35 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1970 590 0 1 {name=M5 model=nfet_01v8_lvt spiceprefix=X W=3 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1630 590 2 1 {name=M6 model=pfet_01v8_lvt spiceprefix=X W=6 L=0.35 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1450 590 0 1 {name=M7 model=nfet_01v8_lvt spiceprefix=X W=3 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1110 590 2 1 {name=M8 model=pfet_01v8_lvt spiceprefix=X W=6 L=0.35 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 70 1230 0 0 {name=M9 model=nfet_01v8_lvt spiceprefix=X W=3 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 410 1230 2 0 {name=M10 model=pfet_01v8_lvt spiceprefix=X W=6 L=0.35 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 590 1230 0 0 {name=M11 model=nfet_01v8_lvt spiceprefix=X W=3 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 930 1230 2 0 {name=M12 model=pfet_01v8_lvt spiceprefix=X W=6 L=0.35 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1970 1230 0 1 {name=M13 model=nfet_01v8_lvt spiceprefix=X W=3 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1630 1230 2 1 {name=M14 model=pfet_01v8_lvt spiceprefix=X W=6 L=0.35 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1450 1230 0 1 {name=M15 model=nfet_01v8_lvt spiceprefix=X W=3 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1110 1230 2 1 {name=M16 model=pfet_01v8_lvt spiceprefix=X W=6 L=0.35 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 2290 1230 0 0 {name=M17 model=pfet_01v8 spiceprefix=X W=2 L=1 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 2290 1390 0 0 {name=M18 model=pfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2779.8 1230 0 0 {name=M19 model=nfet_01v8 spiceprefix=X W=2 L=1 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 3141.2000000000003 1230 0 0 {name=M20 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 140 2030 0 0 {name=M21 model=nfet_01v8 spiceprefix=X W=2 L=1 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 446.6 1870 0 0 {name=M22 model=nfet_01v8_lvt spiceprefix=X W=1 L=1 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 865.2 1870 0 0 {name=M23 model=nfet_01v8_lvt spiceprefix=X W=1 L=1 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 1870 0 0 {name=M24 model=nfet_01v8_lvt spiceprefix=X W=1 L=1 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1139.4 1870 0 0 {name=M25 model=nfet_01v8_lvt spiceprefix=X W=1 L=1 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1530.2 1870 0 1 {name=M26 model=pfet_01v8 spiceprefix=X W=2 L=1 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1870.2 1870 0 0 {name=M27 model=pfet_01v8 spiceprefix=X W=2 L=1 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 2164.4 1870 0 0 {name=M28 model=pfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2707.4 1870 0 0 {name=M29 model=nfet_01v8_lvt spiceprefix=X W=1 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3047.4 1870 2 0 {name=M30 model=pfet_01v8_lvt spiceprefix=X W=2 L=0.35 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 60 2670 0 0 {name=M31 model=nfet_01v8 spiceprefix=X W=1.26 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 60 2510 0 0 {name=M32 model=pfet_01v8 spiceprefix=X W=2.52 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 485.4 2670 0 0 {name=M33 model=nfet_01v8 spiceprefix=X W=1.26 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 485.4 2510 0 0 {name=M34 model=pfet_01v8 spiceprefix=X W=2.52 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 869.5999999999999 2670 0 0 {name=M35 model=nfet_01v8 spiceprefix=X W=1.26 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 869.5999999999999 2510 0 0 {name=M36 model=pfet_01v8 spiceprefix=X W=2.52 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1295.0 2670 0 0 {name=M37 model=nfet_01v8 spiceprefix=X W=1.26 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1295.0 2510 0 0 {name=M38 model=pfet_01v8 spiceprefix=X W=2.52 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1699.1999999999998 2670 0 0 {name=M39 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1699.1999999999998 2510 0 0 {name=M40 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2071.7999999999997 2670 0 0 {name=M41 model=nfet_01v8 spiceprefix=X W=0.42 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 2071.7999999999997 2510 0 0 {name=M42 model=pfet_01v8 spiceprefix=X W=0.84 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3217.4 1870 0 0 {name=C6 model=cap_mim_m3_1 spiceprefix=X W=3 L=3 MF=1}
N 90 560 90 540 {}
N 90 540 390 540 {}
N 390 540 390 560 {}
N 90 620 90 640 {}
N 90 640 390 640 {}
N 390 640 390 620 {}
N 610 560 610 540 {}
N 610 540 910 540 {}
N 910 540 910 560 {}
N 610 620 610 640 {}
N 610 640 910 640 {}
N 910 640 910 620 {}
N 1430 560 1430 540 {}
N 1430 540 1130 540 {}
N 1130 540 1130 560 {}
N 1430 620 1430 640 {}
N 1430 640 1130 640 {}
N 1130 640 1130 620 {}
N 1950 560 1950 540 {}
N 1950 540 1650 540 {}
N 1650 540 1650 560 {}
N 1950 620 1950 640 {}
N 1950 640 1650 640 {}
N 1650 640 1650 620 {}
N 90 1200 90 1180 {}
N 90 1180 390 1180 {}
N 390 1180 390 1200 {}
N 90 1260 90 1280 {}
N 90 1280 390 1280 {}
N 390 1280 390 1260 {}
N 610 1200 610 1180 {}
N 610 1180 910 1180 {}
N 910 1180 910 1200 {}
N 610 1260 610 1280 {}
N 610 1280 910 1280 {}
N 910 1280 910 1260 {}
N 1430 1200 1430 1180 {}
N 1430 1180 1130 1180 {}
N 1130 1180 1130 1200 {}
N 1430 1260 1430 1280 {}
N 1430 1280 1130 1280 {}
N 1130 1280 1130 1260 {}
N 1950 1200 1950 1180 {}
N 1950 1180 1650 1180 {}
N 1650 1180 1650 1200 {}
N 1950 1260 1950 1280 {}
N 1950 1280 1650 1280 {}
N 1650 1280 1650 1260 {}
N 2310 1260 2310 1360 {}
N 2310 1200 2310 1120 {}
N 2759.8 1230 2759.8 1180 {}
N 2759.8 1180 2799.8 1180 {}
N 2799.8 1200 2799.8 1180 {}
N 2799.8 1260 2799.8 1500 {}
N 3161.2000000000003 1260 3161.2000000000003 1500 {}
N -40 1120 3463.0 1120 {}
N -40 1500 3463.0 1500 {}
N 160 1900 160 2000 {}
N 160 2060 160 2140 {}
N 1550.2 1870 1550.2 1920 {}
N 1550.2 1920 1510.2 1920 {}
N 1510.2 1900 1510.2 1920 {}
N 1510.2 1840 1510.2 1760 {}
N 1890.2 1840 1890.2 1760 {}
N 2184.4 1840 2184.4 1760 {}
N 2727.4 1840 2727.4 1820 {}
N 2727.4 1820 3027.4 1820 {}
N 3027.4 1820 3027.4 1840 {}
N 2727.4 1900 2727.4 1920 {}
N 2727.4 1920 3027.4 1920 {}
N 3027.4 1920 3027.4 1900 {}
N 3217.4 1900 3217.4 2140 {}
N 1550.2 1870 1850.2 1870 {}
N -40 1760 3524.2 1760 {}
N -40 2140 3524.2 2140 {}
N 80 2540 80 2640 {}
N 40 2510 40 2670 {}
N 80 2480 80 2400 {}
N 80 2700 80 2780 {}
N 505.4 2540 505.4 2640 {}
N 465.4 2510 465.4 2670 {}
N 505.4 2480 505.4 2400 {}
N 505.4 2700 505.4 2780 {}
N 80 2590 465.4 2590 {}
N 889.5999999999999 2540 889.5999999999999 2640 {}
N 849.5999999999999 2510 849.5999999999999 2670 {}
N 889.5999999999999 2480 889.5999999999999 2400 {}
N 889.5999999999999 2700 889.5999999999999 2780 {}
N 1315.0 2540 1315.0 2640 {}
N 1275.0 2510 1275.0 2670 {}
N 1315.0 2480 1315.0 2400 {}
N 1315.0 2700 1315.0 2780 {}
N 889.5999999999999 2590 1275.0 2590 {}
N 1719.1999999999998 2540 1719.1999999999998 2640 {}
N 1679.1999999999998 2510 1679.1999999999998 2670 {}
N 1719.1999999999998 2480 1719.1999999999998 2400 {}
N 1719.1999999999998 2700 1719.1999999999998 2780 {}
N 2091.7999999999997 2540 2091.7999999999997 2640 {}
N 2051.7999999999997 2510 2051.7999999999997 2670 {}
N 2091.7999999999997 2480 2091.7999999999997 2400 {}
N 2091.7999999999997 2700 2091.7999999999997 2780 {}
N 1719.1999999999998 2590 2051.7999999999997 2590 {}
N 1550.2 1870 1850.2 1870 {}
N -40 2400 2275.9999999999995 2400 {}
N -40 2780 2275.9999999999995 2780 {}
N 40 80 40 60 {}
N 882.0 80 882.0 60 {}
N 409.2 80 409.2 60 {}
N 760 1280 760 1300 {}
N 1280 1280 1280 1300 {}
N 2880 1920 2880 1940 {}
N 3217.4 1840 3217.4 1820 {}
N 40 140 40 160 {}
N 240 1280 240 1300 {}
N 882.0 140 882.0 160 {}
N 1800 1280 1800 1300 {}
N 409.2 140 409.2 160 {}
N 390 590 300 590 {}
N 910 590 820 590 {}
N 1650 590 1740 590 {}
N 1130 590 1220 590 {}
N 390 1230 300 1230 {}
N 910 1230 820 1230 {}
N 1650 1230 1740 1230 {}
N 1130 1230 1220 1230 {}
N 2310 1230 2400 1230 {}
N 2310 1390 2400 1390 {}
N 1510.2 1870 1420.2 1870 {}
N 1890.2 1870 1980.2 1870 {}
N 2184.4 1870 2274.4 1870 {}
N 3027.4 1870 2937.4 1870 {}
N 80 2510 170 2510 {}
N 505.4 2510 595.4 2510 {}
N 889.5999999999999 2510 979.5999999999999 2510 {}
N 1315.0 2510 1405.0 2510 {}
N 1719.1999999999998 2510 1809.1999999999998 2510 {}
N 2091.7999999999997 2510 2181.7999999999997 2510 {}
N 1122.0 80 1122.0 60 {}
N 760 540 760 520 {}
N 760 1180 760 1160 {}
N 1122.0 140 1122.0 160 {}
N 240 540 240 520 {}
N 240 1180 240 1160 {}
N 1600.3999999999999 80 1600.3999999999999 60 {}
N 1280 540 1280 520 {}
N 1280 1180 1280 1160 {}
N 1600.3999999999999 140 1600.3999999999999 160 {}
N 1800 540 1800 520 {}
N 1800 1180 1800 1160 {}
N 505.4 2590 545.4 2590 {}
N 240 640 240 660 {}
N 1800 640 1800 660 {}
N 90 590 180 590 {}
N 610 590 700 590 {}
N 1950 590 1860 590 {}
N 1430 590 1340 590 {}
N 90 1230 180 1230 {}
N 610 1230 700 1230 {}
N 1950 1230 1860 1230 {}
N 1430 1230 1340 1230 {}
N 2799.8 1230 2889.8 1230 {}
N 3161.2000000000003 1230 3251.2000000000003 1230 {}
N 160 2030 250 2030 {}
N 466.6 1870 556.6 1870 {}
N 885.2 1870 975.2 1870 {}
N 160 1870 250 1870 {}
N 1159.4 1870 1249.4 1870 {}
N 2727.4 1870 2817.4 1870 {}
N 80 2670 170 2670 {}
N 505.4 2670 595.4 2670 {}
N 889.5999999999999 2670 979.5999999999999 2670 {}
N 1315.0 2670 1405.0 2670 {}
N 1719.1999999999998 2670 1809.1999999999998 2670 {}
N 2091.7999999999997 2670 2181.7999999999997 2670 {}
N 760 640 760 660 {}
N 1280 640 1280 660 {}
N 1315.0 2590 1355.0 2590 {}
N 2310 1420 2310 1440 {}
N 3161.2000000000003 1200 3161.2000000000003 1180 {}
N 160 1950 200 1950 {}
N 466.6 1900 466.6 1920 {}
N 885.2 1900 885.2 1920 {}
N 1159.4 1900 1159.4 1920 {}
N 466.6 1840 466.6 1820 {}
N 885.2 1840 885.2 1820 {}
N 1700 1870 1700 1830 {}
N 2184.4 1900 2184.4 1920 {}
N 160 1840 160 1820 {}
N 1159.4 1840 1159.4 1820 {}
N 1890.2 1900 1890.2 1920 {}
N 2880 1820 2880 1800 {}
N 2091.7999999999997 2590 2131.7999999999997 2590 {}
C {iopin.sym} -240 -120 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -240 2900 0 0 {name=p_vss lab=vss}
C {iopin.sym} 3784.2 0 0 0 {name=p_outp lab=outp}
C {iopin.sym} 3784.2 60 0 0 {name=p_outn lab=outn}
C {iopin.sym} 3784.2 120 0 0 {name=p_cmfb lab=cmfb}
C {iopin.sym} -340 0 0 1 {name=p_vcm lab=vcm}
C {iopin.sym} -340 60 0 1 {name=p_vbp lab=vbp}
C {iopin.sym} -340 120 0 1 {name=p_p1 lab=p1}
C {iopin.sym} -340 180 0 1 {name=p_p2 lab=p2}
C {iopin.sym} -340 240 0 1 {name=p_init lab=init}
T {fantail_cmfb} -80 -230 0 0 0.6 0.6 {}
T {sense capacitors} 0 -70 0 0 0.35 0.35 {layer=8}
T {Cc 0.36 pF, scaled with Cs to
keep load off the hold loop; 2 Cc
is 2/3 of the 1.08 pF of source
gate on cmfb, which only lowers the
CM loop gain; top plate on cmfb} 140 86 0 0 0.2 0.2 {layer=4}
T {0.2 pF to vdd, scaled with Cc;
lowers the CM loop gain, most
needed in track with the next
stage off} 509 86 0 0 0.2 0.2 {layer=4}
T {as XC1} 748 86 0 0 0.2 0.2 {layer=4}
T {refresh capacitors} 1082.0 -70 0 0 0.35 0.35 {layer=8}
T {Cr equal to Cc, so the error left
by the preset falls to about 0.6
of itself each period; top plate
on the cmfb side} 1222 86 0 0 0.2 0.2 {layer=4}
T {as XC3} 1467 86 0 0 0.2 0.2 {layer=4}
T {refresh on p1} 0 410 0 0 0.35 0.35 {layer=8}
T {XM1: 0.36 pF, tau near 1.7 ns in the ss_cold dead band, well inside
track} 70 680 0 0 0.2 0.2 {layer=4}
T {XM2: as XM1} 70 704 0 0 0.2 0.2 {layer=4}
T {XM3: as XM1} 590 680 0 0 0.2 0.2 {layer=4}
T {XM4: as XM1} 590 692 0 0 0.2 0.2 {layer=4}
T {XM7: as XM1} 1110 680 0 0 0.2 0.2 {layer=4}
T {XM8: as XM1} 1110 692 0 0 0.2 0.2 {layer=4}
T {XM5: as XM1} 1630 680 0 0 0.2 0.2 {layer=4}
T {XM6: as XM1} 1630 692 0 0 0.2 0.2 {layer=4}
T {transfer on p2} 0 1050 0 0 0.35 0.35 {layer=8}
T {XM9: output side, 0.6 to 1.2 V} 70 1320 0 0 0.2 0.2 {layer=4}
T {XM10: as XM9} 70 1332 0 0 0.2 0.2 {layer=4}
T {XM11: sized for the 0.54 pF Cr of the 3 pF hold network} 590 1320 0 0 0.2 0.2 {layer=4}
T {XM12: as XM11} 590 1332 0 0 0.2 0.2 {layer=4}
T {XM15: as XM11} 1110 1320 0 0 0.2 0.2 {layer=4}
T {XM16: as XM11} 1110 1332 0 0 0.2 0.2 {layer=4}
T {XM13: as XM9} 1630 1320 0 0 0.2 0.2 {layer=4}
T {XM14: as XM9} 1630 1332 0 0 0.2 0.2 {layer=4}
T {reset amplifier bias} 2200 1050 0 0 0.35 0.35 {layer=8}
T {half a vbp reference finger, 4 uA
at tt} 2410 1242 0 0 0.2 0.2 {layer=4}
T {enable, long to keep its leakage
low in normal operation} 2410 1402 0 0 0.2 0.2 {layer=4}
T {mirror for the tail} 2900 1242 0 0 0.2 0.2 {layer=4}
T {holds the tail off in normal
operation} 3261 1242 0 0 0.2 0.2 {layer=4}
T {reset amplifier} 0 1690 0 0 0.35 0.35 {layer=8}
T {as XM22} 260 1882 0 0 0.2 0.2 {layer=4}
T {copies XM19} 260 2042 0 0 0.2 0.2 {layer=4}
T {lvt, for the tail's headroom at
ss_cold} 567 1882 0 0 0.2 0.2 {layer=4}
T {as XM22} 985 1882 0 0 0.2 0.2 {layer=4}
T {as XM22} 1259 1882 0 0 0.2 0.2 {layer=4}
T {mirror load} 1349 1882 0 0 0.2 0.2 {layer=4}
T {as XM26} 1990 1882 0 0 0.2 0.2 {layer=4}
T {holds the mirror off in normal
operation} 2284 1882 0 0 0.2 0.2 {layer=4}
T {reset amplifier output on init} 2617.4 1690 0 0 0.35 0.35 {layer=8}
T {XM29: only a few fF on cmfb once open} 2707 1960 0 0 0.2 0.2 {layer=4}
T {XM30: as XM29} 2707 1972 0 0 0.2 0.2 {layer=4}
T {cmfb run to the OTA's source
gates, 20 fF} 3317 1846 0 0 0.2 0.2 {layer=4}
T {p1 drivers} 0 2330 0 0 0.35 0.35 {layer=8}
T {as XM31} 180 2522 0 0 0.2 0.2 {layer=4}
T {three times the first cut with the
switches} 180 2682 0 0 0.2 0.2 {layer=4}
T {as XM31} 605 2522 0 0 0.2 0.2 {layer=4}
T {as XM31} 605 2682 0 0 0.2 0.2 {layer=4}
T {p2 drivers} 809.5999999999999 2330 0 0 0.35 0.35 {layer=8}
T {as XM35} 990 2522 0 0 0.2 0.2 {layer=4}
T {three times the first cut with the
switches} 990 2682 0 0 0.2 0.2 {layer=4}
T {as XM35} 1415 2522 0 0 0.2 0.2 {layer=4}
T {as XM35} 1415 2682 0 0 0.2 0.2 {layer=4}
T {init drivers} 1619.1999999999998 2330 0 0 0.35 0.35 {layer=8}
T {as XM39} 1819 2522 0 0 0.2 0.2 {layer=4}
T {few fF of switch gate} 1819 2682 0 0 0.2 0.2 {layer=4}
T {as XM39} 2192 2522 0 0 0.2 0.2 {layer=4}
T {as XM39} 2192 2682 0 0 0.2 0.2 {layer=4}
C {lab_pin.sym} 40 60 0 1 {name=l1 lab=cmfb}
C {lab_pin.sym} 882.0 60 0 0 {name=l2 lab=cmfb}
C {lab_pin.sym} 409.2 60 0 1 {name=l3 lab=cmfb}
C {lab_pin.sym} 760 1300 0 1 {name=l4 lab=cmfb}
C {lab_pin.sym} 1280 1300 0 1 {name=l5 lab=cmfb}
C {lab_pin.sym} 2880 1940 0 1 {name=l6 lab=cmfb}
C {lab_pin.sym} 3217.4 1820 0 1 {name=l7 lab=cmfb}
C {lab_pin.sym} 40 160 0 1 {name=l8 lab=outp}
C {lab_pin.sym} 240 1300 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 426.6 1870 0 0 {name=l10 lab=outp}
C {lab_pin.sym} 882.0 160 0 0 {name=l11 lab=outn}
C {lab_pin.sym} 1800 1300 0 1 {name=l12 lab=outn}
C {lab_pin.sym} 845.2 1870 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 409.2 160 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 300 590 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 820 590 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 1740 590 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1220 590 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 300 1230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 820 1230 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 1740 1230 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1220 1230 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} -40 1120 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2400 1230 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 2400 1390 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -40 1760 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1420.2 1870 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1980.2 1870 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 2274.4 1870 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 2937.4 1870 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} -40 2400 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 170 2510 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 595.4 2510 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 979.5999999999999 2510 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1405.0 2510 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1809.1999999999998 2510 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 2181.7999999999997 2510 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1122.0 60 0 1 {name=l38 lab=refresh_p}
C {lab_pin.sym} 760 520 0 1 {name=l39 lab=refresh_p}
C {lab_pin.sym} 760 1160 0 1 {name=l40 lab=refresh_p}
C {lab_pin.sym} 1122.0 160 0 1 {name=l41 lab=charge_p}
C {lab_pin.sym} 240 520 0 1 {name=l42 lab=charge_p}
C {lab_pin.sym} 240 1160 0 1 {name=l43 lab=charge_p}
C {lab_pin.sym} 1600.3999999999999 60 0 0 {name=l44 lab=refresh_n}
C {lab_pin.sym} 1280 520 0 1 {name=l45 lab=refresh_n}
C {lab_pin.sym} 1280 1160 0 1 {name=l46 lab=refresh_n}
C {lab_pin.sym} 1600.3999999999999 160 0 0 {name=l47 lab=charge_n}
C {lab_pin.sym} 1800 520 0 1 {name=l48 lab=charge_n}
C {lab_pin.sym} 1800 1160 0 1 {name=l49 lab=charge_n}
C {lab_pin.sym} 50 590 0 0 {name=l50 lab=p1t}
C {lab_pin.sym} 570 590 0 0 {name=l51 lab=p1t}
C {lab_pin.sym} 1990 590 0 1 {name=l52 lab=p1t}
C {lab_pin.sym} 1470 590 0 1 {name=l53 lab=p1t}
C {lab_pin.sym} 545.4 2590 0 1 {name=l54 lab=p1t}
C {lab_pin.sym} 240 660 0 1 {name=l55 lab=vcm}
C {lab_pin.sym} 1800 660 0 1 {name=l56 lab=vcm}
C {lab_pin.sym} 120 1870 0 0 {name=l57 lab=vcm}
C {lab_pin.sym} 1119.4 1870 0 0 {name=l58 lab=vcm}
C {lab_pin.sym} 180 590 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 700 590 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1860 590 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1340 590 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 180 1230 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 700 1230 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1860 1230 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1340 1230 0 0 {name=l66 lab=vss}
C {lab_pin.sym} -40 1500 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 2889.8 1230 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 3251.2000000000003 1230 0 1 {name=l69 lab=vss}
C {lab_pin.sym} -40 2140 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 250 2030 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 556.6 1870 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 975.2 1870 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 250 1870 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1249.4 1870 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2817.4 1870 0 1 {name=l76 lab=vss}
C {lab_pin.sym} -40 2780 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 170 2670 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 595.4 2670 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 979.5999999999999 2670 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 1405.0 2670 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1809.1999999999998 2670 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 2181.7999999999997 2670 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 430 590 0 1 {name=l84 lab=p1b}
C {lab_pin.sym} 950 590 0 1 {name=l85 lab=p1b}
C {lab_pin.sym} 1610 590 0 0 {name=l86 lab=p1b}
C {lab_pin.sym} 1090 590 0 0 {name=l87 lab=p1b}
C {lab_pin.sym} 465.4 2510 0 0 {name=l88 lab=p1b}
C {lab_pin.sym} 760 660 0 1 {name=l89 lab=vbp}
C {lab_pin.sym} 1280 660 0 1 {name=l90 lab=vbp}
C {lab_pin.sym} 2270 1230 0 0 {name=l91 lab=vbp}
C {lab_pin.sym} 50 1230 0 0 {name=l92 lab=p2t}
C {lab_pin.sym} 570 1230 0 0 {name=l93 lab=p2t}
C {lab_pin.sym} 1990 1230 0 1 {name=l94 lab=p2t}
C {lab_pin.sym} 1470 1230 0 1 {name=l95 lab=p2t}
C {lab_pin.sym} 1355.0 2590 0 1 {name=l96 lab=p2t}
C {lab_pin.sym} 430 1230 0 1 {name=l97 lab=p2b}
C {lab_pin.sym} 950 1230 0 1 {name=l98 lab=p2b}
C {lab_pin.sym} 1610 1230 0 0 {name=l99 lab=p2b}
C {lab_pin.sym} 1090 1230 0 0 {name=l100 lab=p2b}
C {lab_pin.sym} 1275.0 2510 0 0 {name=l101 lab=p2b}
C {lab_pin.sym} 2310 1440 0 1 {name=l102 lab=reset_bias}
C {lab_pin.sym} 2759.8 1230 0 0 {name=l103 lab=reset_bias}
C {lab_pin.sym} 3161.2000000000003 1180 0 1 {name=l104 lab=reset_bias}
C {lab_pin.sym} 120 2030 0 0 {name=l105 lab=reset_bias}
C {lab_pin.sym} 2270 1390 0 0 {name=l106 lab=initb}
C {lab_pin.sym} 3121.2000000000003 1230 0 0 {name=l107 lab=initb}
C {lab_pin.sym} 3067.4 1870 0 1 {name=l108 lab=initb}
C {lab_pin.sym} 2051.7999999999997 2510 0 0 {name=l109 lab=initb}
C {lab_pin.sym} 200 1950 0 1 {name=l110 lab=reset_tail}
C {lab_pin.sym} 466.6 1920 0 1 {name=l111 lab=reset_tail}
C {lab_pin.sym} 885.2 1920 0 1 {name=l112 lab=reset_tail}
C {lab_pin.sym} 1159.4 1920 0 1 {name=l113 lab=reset_tail}
C {lab_pin.sym} 466.6 1820 0 1 {name=l114 lab=reset_sense}
C {lab_pin.sym} 885.2 1820 0 1 {name=l115 lab=reset_sense}
C {lab_pin.sym} 1700 1830 0 1 {name=l116 lab=reset_sense}
C {lab_pin.sym} 2184.4 1920 0 1 {name=l117 lab=reset_sense}
C {lab_pin.sym} 160 1820 0 1 {name=l118 lab=reset_out}
C {lab_pin.sym} 1159.4 1820 0 1 {name=l119 lab=reset_out}
C {lab_pin.sym} 1890.2 1920 0 1 {name=l120 lab=reset_out}
C {lab_pin.sym} 2880 1800 0 1 {name=l121 lab=reset_out}
C {lab_pin.sym} 2144.4 1870 0 0 {name=l122 lab=initt}
C {lab_pin.sym} 2687.4 1870 0 0 {name=l123 lab=initt}
C {lab_pin.sym} 2131.7999999999997 2590 0 1 {name=l124 lab=initt}
C {lab_pin.sym} 40 2510 0 0 {name=l125 lab=p1}
C {lab_pin.sym} 849.5999999999999 2510 0 0 {name=l126 lab=p2}
C {lab_pin.sym} 1679.1999999999998 2510 0 0 {name=l127 lab=init}
