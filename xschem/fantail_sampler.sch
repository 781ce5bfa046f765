v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 110 0 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=31.5 L=31.5 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 524.0 110 0 1 {name=C2 model=cap_mim_m3_1 spiceprefix=X W=31.5 L=31.5 MF=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 794.0 110 0 0 {name=M1 model=nfet_01v8_lvt spiceprefix=X W=360 L=0.15 nf=36 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1134.0 110 2 0 {name=M2 model=pfet_01v8_lvt spiceprefix=X W=270 L=0.35 nf=27 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1654.0 110 0 1 {name=M3 model=nfet_01v8_lvt spiceprefix=X W=360 L=0.15 nf=36 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1314.0 110 2 1 {name=M4 model=pfet_01v8_lvt spiceprefix=X W=270 L=0.35 nf=27 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1964.0 110 0 0 {name=M5 model=nfet_01v8_lvt spiceprefix=X W=22.5 L=0.15 nf=3 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3072.2 110 0 1 {name=M6 model=nfet_01v8_lvt spiceprefix=X W=22.5 L=0.15 nf=3 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 70 750 0 0 {name=M7 model=nfet_01v8_lvt spiceprefix=X W=80 L=0.15 nf=8 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 410 750 2 0 {name=M8 model=pfet_01v8_lvt spiceprefix=X W=240 L=0.35 nf=24 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1534.0 750 0 1 {name=M9 model=nfet_01v8_lvt spiceprefix=X W=80 L=0.15 nf=8 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1194.0 750 2 1 {name=M10 model=pfet_01v8_lvt spiceprefix=X W=240 L=0.35 nf=24 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1844.0 750 0 0 {name=M11 model=nfet_01v8_lvt spiceprefix=X W=7.5 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2184.0 750 2 0 {name=M12 model=pfet_01v8_lvt spiceprefix=X W=15 L=0.35 nf=2 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 60 1550 0 0 {name=M13 model=nfet_01v8 spiceprefix=X W=12 L=0.15 nf=3 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 60 1390 0 0 {name=M14 model=pfet_01v8 spiceprefix=X W=24 L=0.15 nf=6 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 469.79999999999995 1550 0 0 {name=M15 model=nfet_01v8 spiceprefix=X W=6 L=0.15 nf=2 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 469.79999999999995 1390 0 0 {name=M16 model=pfet_01v8 spiceprefix=X W=12 L=0.15 nf=3 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 895.1999999999999 1550 0 0 {name=M17 model=nfet_01v8 spiceprefix=X W=24 L=0.15 nf=6 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 895.1999999999999 1390 0 0 {name=M18 model=pfet_01v8 spiceprefix=X W=48 L=0.15 nf=12 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1988.6 1550 0 0 {name=M19 model=nfet_01v8 spiceprefix=X W=0.6 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1988.6 1390 0 0 {name=M20 model=pfet_01v8 spiceprefix=X W=1.2 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2407.2 1550 0 0 {name=M21 model=nfet_01v8 spiceprefix=X W=2.4 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 2407.2 1390 0 0 {name=M22 model=pfet_01v8 spiceprefix=X W=4.8 L=0.15 nf=2 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 60 2190 0 0 {name=M23 model=nfet_01v8 spiceprefix=X W=19 L=0.15 nf=5 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 60 2030 0 0 {name=M24 model=pfet_01v8 spiceprefix=X W=38 L=0.15 nf=10 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 458.6 2190 0 0 {name=M25 model=nfet_01v8 spiceprefix=X W=4 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 458.6 2030 0 0 {name=M26 model=pfet_01v8 spiceprefix=X W=8 L=0.15 nf=2 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 884.0 2190 0 0 {name=M27 model=nfet_01v8 spiceprefix=X W=8 L=0.15 nf=2 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 884.0 2030 0 0 {name=M28 model=pfet_01v8 spiceprefix=X W=16 L=0.15 nf=4 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1345.4 2190 0 0 {name=M29 model=nfet_01v8 spiceprefix=X W=1.5 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1345.4 2030 0 0 {name=M30 model=pfet_01v8 spiceprefix=X W=3 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1681.2 2190 0 0 {name=M31 model=nfet_01v8 spiceprefix=X W=0.63 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1681.2 2030 0 0 {name=M32 model=pfet_01v8 spiceprefix=X W=1.26 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2049.4 2190 0 0 {name=M33 model=nfet_01v8 spiceprefix=X W=1.5 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 2049.4 2030 0 0 {name=M34 model=pfet_01v8 spiceprefix=X W=3 L=0.15 nf=1 mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2348.2 110 0 0 {name=C3 model=cap_mim_m3_1 spiceprefix=X W=3.7 L=3.7 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2832.2 110 0 1 {name=C4 model=cap_mim_m3_1 spiceprefix=X W=3.7 L=3.7 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 750 0 0 {name=C5 model=cap_mim_m3_1 spiceprefix=X W=3.7 L=3.7 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1044.0 750 0 1 {name=C6 model=cap_mim_m3_1 spiceprefix=X W=3.7 L=3.7 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1285.0 1390 0 0 {name=C7 model=cap_mim_m3_1 spiceprefix=X W=3.7 L=3.7 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1615.0 1390 0 0 {name=C8 model=cap_mim_m3_1 spiceprefix=X W=3.7 L=3.7 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2774.6 1390 0 0 {name=C9 model=cap_mim_m3_1 spiceprefix=X W=3.7 L=3.7 MF=1}
N 814.0 80 814.0 60 {}
N 814.0 60 1114.0 60 {}
N 1114.0 60 1114.0 80 {}
N 814.0 140 814.0 160 {}
N 814.0 160 1114.0 160 {}
N 1114.0 160 1114.0 140 {}
N 1634.0 80 1634.0 60 {}
N 1634.0 60 1334.0 60 {}
N 1334.0 60 1334.0 80 {}
N 1634.0 140 1634.0 160 {}
N 1634.0 160 1334.0 160 {}
N 1334.0 160 1334.0 140 {}
N 2348.2 140 2348.2 380 {}
N 2832.2 140 2832.2 380 {}
N -40 380 3192.2 380 {}
N 90 720 90 700 {}
N 90 700 390 700 {}
N 390 700 390 720 {}
N 90 780 90 800 {}
N 90 800 390 800 {}
N 390 800 390 780 {}
N 560 780 560 1020 {}
N 1044.0 780 1044.0 1020 {}
N 1514.0 720 1514.0 700 {}
N 1514.0 700 1214.0 700 {}
N 1214.0 700 1214.0 720 {}
N 1514.0 780 1514.0 800 {}
N 1514.0 800 1214.0 800 {}
N 1214.0 800 1214.0 780 {}
N 1864.0 720 1864.0 700 {}
N 1864.0 700 2164.0 700 {}
N 2164.0 700 2164.0 720 {}
N 1864.0 780 1864.0 800 {}
N 1864.0 800 2164.0 800 {}
N 2164.0 800 2164.0 780 {}
N -40 1020 2304.0 1020 {}
N 80 1420 80 1520 {}
N 40 1390 40 1550 {}
N 80 1360 80 1280 {}
N 80 1580 80 1660 {}
N 489.79999999999995 1420 489.79999999999995 1520 {}
N 449.79999999999995 1390 449.79999999999995 1550 {}
N 489.79999999999995 1360 489.79999999999995 1280 {}
N 489.79999999999995 1580 489.79999999999995 1660 {}
N 915.1999999999999 1420 915.1999999999999 1520 {}
N 875.1999999999999 1390 875.1999999999999 1550 {}
N 915.1999999999999 1360 915.1999999999999 1280 {}
N 915.1999999999999 1580 915.1999999999999 1660 {}
N 1285.0 1420 1285.0 1660 {}
N 1615.0 1420 1615.0 1660 {}
N 489.79999999999995 1470 875.1999999999999 1470 {}
N 2008.6 1420 2008.6 1520 {}
N 1968.6 1390 1968.6 1550 {}
N 2008.6 1360 2008.6 1280 {}
N 2008.6 1580 2008.6 1660 {}
N 2427.2 1420 2427.2 1520 {}
N 2387.2 1390 2387.2 1550 {}
N 2427.2 1360 2427.2 1280 {}
N 2427.2 1580 2427.2 1660 {}
N 2774.6 1420 2774.6 1660 {}
N 2008.6 1470 2387.2 1470 {}
N -40 1280 3087.0 1280 {}
N -40 1660 3087.0 1660 {}
N 80 2060 80 2160 {}
N 40 2030 40 2190 {}
N 80 2000 80 1920 {}
N 80 2220 80 2300 {}
N 478.6 2060 478.6 2160 {}
N 438.6 2030 438.6 2190 {}
N 478.6 2000 478.6 1920 {}
N 478.6 2220 478.6 2300 {}
N 904.0 2060 904.0 2160 {}
N 864.0 2030 864.0 2190 {}
N 904.0 2000 904.0 1920 {}
N 904.0 2220 904.0 2300 {}
N 478.6 2110 864.0 2110 {}
N 1365.4 2060 1365.4 2160 {}
N 1325.4 2030 1325.4 2190 {}
N 1365.4 2000 1365.4 1920 {}
N 1365.4 2220 1365.4 2300 {}
N 1701.2 2060 1701.2 2160 {}
N 1661.2 2030 1661.2 2190 {}
N 1701.2 2000 1701.2 1920 {}
N 1701.2 2220 1701.2 2300 {}
N 2069.4 2060 2069.4 2160 {}
N 2029.4 2030 2029.4 2190 {}
N 2069.4 2000 2069.4 1920 {}
N 2069.4 2220 2069.4 2300 {}
N 1701.2 2110 2029.4 2110 {}
N -40 1920 2315.2000000000003 1920 {}
N -40 2300 2315.2000000000003 2300 {}
N 40 80 40 60 {}
N 1984.0 80 1984.0 60 {}
N 2348.2 80 2348.2 60 {}
N 40 140 40 160 {}
N 960 160 960 180 {}
N 240 700 240 680 {}
N 560 720 560 700 {}
N 524.0 80 524.0 60 {}
N 3052.2 80 3052.2 60 {}
N 2832.2 80 2832.2 60 {}
N 524.0 140 524.0 160 {}
N 1480 160 1480 180 {}
N 1360 700 1360 680 {}
N 1044.0 720 1044.0 700 {}
N 960 60 960 40 {}
N 915.1999999999999 1470 955.1999999999999 1470 {}
N 1615.0 1360 1615.0 1340 {}
N 814.0 110 904.0 110 {}
N 1634.0 110 1544.0 110 {}
N 1984.0 110 2074.0 110 {}
N 3052.2 110 2962.2 110 {}
N 90 750 180 750 {}
N 1514.0 750 1424.0 750 {}
N 1864.0 750 1954.0 750 {}
N 80 1550 170 1550 {}
N 489.79999999999995 1550 579.8 1550 {}
N 915.1999999999999 1550 1005.1999999999999 1550 {}
N 2008.6 1550 2098.6 1550 {}
N 2427.2 1550 2517.2 1550 {}
N 80 2190 170 2190 {}
N 478.6 2190 568.6 2190 {}
N 904.0 2190 994.0 2190 {}
N 1365.4 2190 1455.4 2190 {}
N 1701.2 2190 1791.2 2190 {}
N 2069.4 2190 2159.4 2190 {}
N 80 1470 120 1470 {}
N 1285.0 1360 1285.0 1340 {}
N 1114.0 110 1024.0 110 {}
N 1334.0 110 1424.0 110 {}
N 390 750 300 750 {}
N 1214.0 750 1304.0 750 {}
N 2164.0 750 2074.0 750 {}
N 80 1390 170 1390 {}
N 489.79999999999995 1390 579.8 1390 {}
N 915.1999999999999 1390 1005.1999999999999 1390 {}
N 2008.6 1390 2098.6 1390 {}
N 2427.2 1390 2517.2 1390 {}
N 80 2030 170 2030 {}
N 478.6 2030 568.6 2030 {}
N 904.0 2030 994.0 2030 {}
N 1365.4 2030 1455.4 2030 {}
N 1701.2 2030 1791.2 2030 {}
N 2069.4 2030 2159.4 2030 {}
N 1480 60 1480 40 {}
N 2427.2 1470 2467.2 1470 {}
N 2774.6 1360 2774.6 1340 {}
N 1984.0 140 1984.0 160 {}
N 3052.2 140 3052.2 160 {}
N 904.0 2110 944.0 2110 {}
N 240 800 240 820 {}
N 2010 700 2010 680 {}
N 80 2110 120 2110 {}
N 1360 800 1360 820 {}
N 2010 800 2010 820 {}
N 2069.4 2110 2109.4 2110 {}
N 1365.4 2110 1405.4 2110 {}
C {iopin.sym} -240 -120 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -240 2420 0 0 {name=p_vss lab=vss}
C {iopin.sym} -340 0 0 1 {name=p_inp lab=inp}
C {iopin.sym} -340 60 0 1 {name=p_inn lab=inn}
C {iopin.sym} 3452.2 0 0 0 {name=p_outp lab=outp}
C {iopin.sym} 3452.2 60 0 0 {name=p_outn lab=outn}
C {iopin.sym} 3452.2 120 0 0 {name=p_sump lab=sump}
C {iopin.sym} 3452.2 180 0 0 {name=p_sumn lab=sumn}
C {iopin.sym} -340 120 0 1 {name=p_vcmi lab=vcmi}
C {iopin.sym} -340 180 0 1 {name=p_p1 lab=p1}
C {iopin.sym} -340 240 0 1 {name=p_p1e lab=p1e}
C {iopin.sym} -340 300 0 1 {name=p_p1r lab=p1r}
C {iopin.sym} -340 360 0 1 {name=p_p2 lab=p2}
T {fantail_sampler} -80 -230 0 0 0.6 0.6 {}
T {sampling capacitors} 0 -70 0 0 0.35 0.35 {layer=8}
T {2.0 pF, the least the budget
allows; the noise estimate stays
under 200 uV. Top plate on the
summing node to keep its parasitic
off the OTA input} 140 86 0 0 0.2 0.2 {layer=4}
T {as XC1} 390 86 0 0 0.2 0.2 {layer=4}
T {input gates on p1} 724.0 -70 0 0 0.35 0.35 {layer=8}
T {XM1: six times the first cut; wide NMOS and a modest PMOS give the
least HD3 across the corners. A 900/420 gate gains 4 dB at 31/64 fs at
the cold corners, but the model then reads 9 dB under the transistors} 794 200 0 0 0.2 0.2 {layer=4}
T {XM2: 1.5 times the first cut; wider only adds channel charge that
the 50 ohm source must supply} 794 236 0 0 0.2 0.2 {layer=4}
T {XM3: as XM1} 1314 200 0 0 0.2 0.2 {layer=4}
T {XM4: as XM2} 1314 212 0 0 0.2 0.2 {layer=4}
T {top-plate switches on p1e} 1884.0 -70 0 0 0.35 0.35 {layer=8}
T {small: its channel charge splits
with the input gate's resistance
and set HD3 at tt when larger} 2084 122 0 0 0.2 0.2 {layer=4}
T {summing node run to the OTA input,
30 fF} 2448 86 0 0 0.2 0.2 {layer=4}
T {as XC3} 2699 86 0 0 0.2 0.2 {layer=4}
T {as XM5} 2919 122 0 0 0.2 0.2 {layer=4}
T {flip gates on p2} 0 570 0 0 0.35 0.35 {layer=8}
T {XM7: inside the hold loop; 24 ohm with XM8 at 0.9 V and 85 C. Wider
lowers the hold noise at the outputs but slows settling} 70 840 0 0 0.2 0.2 {layer=4}
T {XM8: three times XM7, carries the upper half of the output range} 70 864 0 0 0.2 0.2 {layer=4}
T {bottom plate to the input and flip
switches, 30 fF} 660 726 0 0 0.2 0.2 {layer=4}
T {as XC5} 910 726 0 0 0.2 0.2 {layer=4}
T {XM9: as XM7} 1194 840 0 0 0.2 0.2 {layer=4}
T {XM10: as XM8} 1194 852 0 0 0.2 0.2 {layer=4}
T {output short on p1r} 1764.0 570 0 0 0.35 0.35 {layer=8}
T {XM11: 1.5 times the first cut with the hold network} 1844 840 0 0 0.2 0.2 {layer=4}
T {XM12: as XM11} 1844 852 0 0 0.2 0.2 {layer=4}
T {p1 drivers} 0 1210 0 0 0.35 0.35 {layer=8}
T {as XM13} 180 1402 0 0 0.2 0.2 {layer=4}
T {2 pF of PMOS gate, edges near 0.2
ns} 180 1562 0 0 0.2 0.2 {layer=4}
T {as XM15} 590 1402 0 0 0.2 0.2 {layer=4}
T {first stage of the NMOS gate drive} 590 1562 0 0 0.2 0.2 {layer=4}
T {as XM17} 1015 1402 0 0 0.2 0.2 {layer=4}
T {1.5 pF of NMOS gate, same fan-out
as the p1et chain} 1015 1562 0 0 0.2 0.2 {layer=4}
T {gate line along the input
switches, 30 fF} 1385 1366 0 0 0.2 0.2 {layer=4}
T {as XC7} 1715 1366 0 0 0.2 0.2 {layer=4}
T {p1e drivers} 1918.6 1210 0 0 0.35 0.35 {layer=8}
T {as XM19} 2109 1402 0 0 0.2 0.2 {layer=4}
T {a tenth of XM15 for its smaller
load, so both chains keep the
first cut's edges and delays} 2109 1562 0 0 0.2 0.2 {layer=4}
T {as XM21} 2527 1402 0 0 0.2 0.2 {layer=4}
T {0.12 pF of NMOS gate and wire} 2527 1562 0 0 0.2 0.2 {layer=4}
T {gate line along the top-plate
switches, 30 fF} 2875 1366 0 0 0.2 0.2 {layer=4}
T {p2 drivers} 0 1850 0 0 0.35 0.35 {layer=8}
T {as XM23} 180 2042 0 0 0.2 0.2 {layer=4}
T {1.8 pF of PMOS gate, edges near
0.14 ns, set by the edge of p2
itself} 180 2202 0 0 0.2 0.2 {layer=4}
T {as XM25} 579 2042 0 0 0.2 0.2 {layer=4}
T {first stage of the NMOS gate drive} 579 2202 0 0 0.2 0.2 {layer=4}
T {as XM27} 1004 2042 0 0 0.2 0.2 {layer=4}
T {0.4 pF of NMOS gate} 1004 2202 0 0 0.2 0.2 {layer=4}
T {p1r drivers} 1275.4 1850 0 0 0.35 0.35 {layer=8}
T {as XM29} 1465 2042 0 0 0.2 0.2 {layer=4}
T {small short switch} 1465 2202 0 0 0.2 0.2 {layer=4}
T {as XM31} 1801 2042 0 0 0.2 0.2 {layer=4}
T {1.5 times minimum size} 1801 2202 0 0 0.2 0.2 {layer=4}
T {as XM33} 2169 2042 0 0 0.2 0.2 {layer=4}
T {small short switch} 2169 2202 0 0 0.2 0.2 {layer=4}
C {lab_pin.sym} 40 60 0 1 {name=l1 lab=sump}
C {lab_pin.sym} 1984.0 60 0 1 {name=l2 lab=sump}
C {lab_pin.sym} 2348.2 60 0 1 {name=l3 lab=sump}
C {lab_pin.sym} 40 160 0 1 {name=l4 lab=plate_p}
C {lab_pin.sym} 960 180 0 1 {name=l5 lab=plate_p}
C {lab_pin.sym} 240 680 0 1 {name=l6 lab=plate_p}
C {lab_pin.sym} 560 700 0 1 {name=l7 lab=plate_p}
C {lab_pin.sym} 524.0 60 0 0 {name=l8 lab=sumn}
C {lab_pin.sym} 3052.2 60 0 0 {name=l9 lab=sumn}
C {lab_pin.sym} 2832.2 60 0 0 {name=l10 lab=sumn}
C {lab_pin.sym} 524.0 160 0 0 {name=l11 lab=plate_n}
C {lab_pin.sym} 1480 180 0 1 {name=l12 lab=plate_n}
C {lab_pin.sym} 1360 680 0 1 {name=l13 lab=plate_n}
C {lab_pin.sym} 1044.0 700 0 0 {name=l14 lab=plate_n}
C {lab_pin.sym} 960 40 0 1 {name=l15 lab=inp}
C {lab_pin.sym} 774.0 110 0 0 {name=l16 lab=p1t}
C {lab_pin.sym} 1674.0 110 0 1 {name=l17 lab=p1t}
C {lab_pin.sym} 955.1999999999999 1470 0 1 {name=l18 lab=p1t}
C {lab_pin.sym} 1615.0 1340 0 1 {name=l19 lab=p1t}
C {lab_pin.sym} 904.0 110 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1544.0 110 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 2074.0 110 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 2962.2 110 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 180 750 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1424.0 750 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1954.0 750 0 1 {name=l26 lab=vss}
C {lab_pin.sym} -40 1660 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 170 1550 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 579.8 1550 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1005.1999999999999 1550 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 2098.6 1550 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2517.2 1550 0 1 {name=l32 lab=vss}
C {lab_pin.sym} -40 2300 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 170 2190 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 568.6 2190 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 994.0 2190 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1455.4 2190 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1791.2 2190 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 2159.4 2190 0 1 {name=l39 lab=vss}
C {lab_pin.sym} -40 380 0 0 {name=l40 lab=vss}
C {lab_pin.sym} -40 1020 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1154.0 110 0 1 {name=l42 lab=p1b}
C {lab_pin.sym} 1294.0 110 0 0 {name=l43 lab=p1b}
C {lab_pin.sym} 120 1470 0 1 {name=l44 lab=p1b}
C {lab_pin.sym} 1285.0 1340 0 1 {name=l45 lab=p1b}
C {lab_pin.sym} 1024.0 110 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1424.0 110 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 300 750 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1304.0 750 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 2074.0 750 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} -40 1280 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 170 1390 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 579.8 1390 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1005.1999999999999 1390 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 2098.6 1390 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 2517.2 1390 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} -40 1920 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 170 2030 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 568.6 2030 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 994.0 2030 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 1455.4 2030 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1791.2 2030 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 2159.4 2030 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1480 40 0 1 {name=l64 lab=inn}
C {lab_pin.sym} 1944.0 110 0 0 {name=l65 lab=p1et}
C {lab_pin.sym} 3092.2 110 0 1 {name=l66 lab=p1et}
C {lab_pin.sym} 2467.2 1470 0 1 {name=l67 lab=p1et}
C {lab_pin.sym} 2774.6 1340 0 1 {name=l68 lab=p1et}
C {lab_pin.sym} 1984.0 160 0 1 {name=l69 lab=vcmi}
C {lab_pin.sym} 3052.2 160 0 0 {name=l70 lab=vcmi}
C {lab_pin.sym} 50 750 0 0 {name=l71 lab=p2t}
C {lab_pin.sym} 1554.0 750 0 1 {name=l72 lab=p2t}
C {lab_pin.sym} 944.0 2110 0 1 {name=l73 lab=p2t}
C {lab_pin.sym} 240 820 0 1 {name=l74 lab=outp}
C {lab_pin.sym} 2010 680 0 1 {name=l75 lab=outp}
C {lab_pin.sym} 430 750 0 1 {name=l76 lab=p2b}
C {lab_pin.sym} 1174.0 750 0 0 {name=l77 lab=p2b}
C {lab_pin.sym} 120 2110 0 1 {name=l78 lab=p2b}
C {lab_pin.sym} 1360 820 0 1 {name=l79 lab=outn}
C {lab_pin.sym} 2010 820 0 1 {name=l80 lab=outn}
C {lab_pin.sym} 1824.0 750 0 0 {name=l81 lab=p1rt}
C {lab_pin.sym} 2109.4 2110 0 1 {name=l82 lab=p1rt}
C {lab_pin.sym} 2204.0 750 0 1 {name=l83 lab=p1rb}
C {lab_pin.sym} 1405.4 2110 0 1 {name=l84 lab=p1rb}
C {lab_pin.sym} 40 1390 0 0 {name=l85 lab=p1}
C {lab_pin.sym} 449.79999999999995 1390 0 0 {name=l86 lab=p1}
C {lab_pin.sym} 1968.6 1390 0 0 {name=l87 lab=p1e}
C {lab_pin.sym} 40 2030 0 0 {name=l88 lab=p2}
C {lab_pin.sym} 438.6 2030 0 0 {name=l89 lab=p2}
C {lab_pin.sym} 1325.4 2030 0 0 {name=l90 lab=p1r}
C {lab_pin.sym} 1661.2 2030 0 0 {name=l91 lab=p1r}
