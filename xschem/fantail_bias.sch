v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 309.79999999999995 270 0 1 {name=M1 model=nfet_01v8 spiceprefix=X W=10 L=2 nf=2 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 479.79999999999995 270 0 0 {name=M2 model=nfet_01v8 spiceprefix=X W=40 L=2 nf=8 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 479.79999999999995 110 0 0 {name=M3 model=pfet_01v8 spiceprefix=X W=4 L=2 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 309.79999999999995 110 0 1 {name=M4 model=pfet_01v8 spiceprefix=X W=4 L=2 nf=1 mult=1}
C {sky130_fd_pr/res_high_po.sym} 499.79999999999995 430 0 0 {name=R1 model=res_high_po spiceprefix=X W=1 L=19.2 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 974.8 110 0 0 {name=M5 model=pfet_01v8 spiceprefix=X W=0.42 L=16 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 974.8 270 0 0 {name=M6 model=nfet_01v8 spiceprefix=X W=10 L=2 nf=2 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1384.6 110 0 0 {name=M7 model=nfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 2108.2 110 0 1 {name=M10 model=pfet_01v8 spiceprefix=X W=8 L=2 nf=2 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 2268.2 110 0 0 {name=M12 model=pfet_01v8 spiceprefix=X W=16 L=2 nf=4 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 2655.6 110 0 0 {name=M13 model=pfet_01v8 spiceprefix=X W=8 L=2 nf=2 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 120 910 0 0 {name=M11 model=pfet_01v8 spiceprefix=X W=24 L=0.5 nf=12 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 472.6 910 0 0 {name=M14 model=pfet_01v8 spiceprefix=X W=142 L=1 nf=71 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1028.0 910 0 0 {name=M20 model=nfet_01v8 spiceprefix=X W=0.6 L=1 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1549.8 1070 0 0 {name=M21 model=nfet_01v8 spiceprefix=X W=56 L=1.5 nf=28 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1549.8 910 0 0 {name=M22 model=nfet_01v8 spiceprefix=X W=84 L=1.5 nf=28 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2335.2 1070 0 0 {name=M23 model=nfet_01v8 spiceprefix=X W=7.5 L=1 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2335.2 910 0 0 {name=M24 model=nfet_01v8 spiceprefix=X W=11.25 L=1 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 100 1710 0 0 {name=M25 model=nfet_01v8 spiceprefix=X W=2 L=1 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 100 1550 0 0 {name=M26 model=nfet_01v8 spiceprefix=X W=3.5 L=1 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1343.6 1550 0 1 {name=M30 model=nfet_01v8 spiceprefix=X W=10 L=2 nf=2 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1503.6 1550 0 0 {name=M31 model=nfet_01v8 spiceprefix=X W=220 L=2 nf=44 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2146.3999999999996 1550 0 1 {name=M32 model=nfet_01v8 spiceprefix=X W=45 L=2 nf=9 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2306.3999999999996 1550 0 0 {name=M33 model=nfet_01v8 spiceprefix=X W=32 L=2 nf=6 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2615.3999999999996 1550 0 0 {name=M34 model=nfet_01v8 spiceprefix=X W=10 L=2 nf=2 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 3103.6 1550 0 0 {name=M40 model=pfet_01v8 spiceprefix=X W=0.5 L=0.5 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 120 2190 0 0 {name=M41 model=pfet_01v8 spiceprefix=X W=50 L=0.5 nf=25 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 120 2350 0 0 {name=M42 model=pfet_01v8 spiceprefix=X W=200 L=0.5 nf=25 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 859.8 2190 0 0 {name=M43 model=pfet_01v8 spiceprefix=X W=48 L=1 nf=24 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 859.8 2350 0 0 {name=M44 model=pfet_01v8 spiceprefix=X W=96 L=0.5 nf=24 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1639.6 2190 0 0 {name=M45 model=pfet_01v8 spiceprefix=X W=7.5 L=0.5 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1639.6 2350 0 0 {name=M46 model=pfet_01v8 spiceprefix=X W=30 L=0.5 nf=4 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 2309.6 2190 0 0 {name=M47 model=pfet_01v8 spiceprefix=X W=8 L=1 nf=4 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 2309.6 2350 0 0 {name=M48 model=pfet_01v8 spiceprefix=X W=2.55 L=0.5 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 2830 0 0 {name=M36 model=pfet_01v8_lvt spiceprefix=X W=20 L=1 nf=2 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 140 2990 0 0 {name=M35 model=nfet_01v8 spiceprefix=X W=10 L=2 nf=2 mult=1}
C {sky130_fd_pr/res_high_po.sym} 563.0 2830 0 0 {name=R40 model=res_high_po spiceprefix=X W=1 L=450 mult=1}
C {sky130_fd_pr/res_high_po.sym} 563.0 2990 0 0 {name=R41 model=res_high_po spiceprefix=X W=1 L=150 mult=1}
C {sky130_fd_pr/res_high_po.sym} 913.0 2830 0 0 {name=R50 model=res_high_po spiceprefix=X W=1 L=10 mult=1}
C {sky130_fd_pr/res_high_po.sym} 913.0 2990 0 0 {name=R51 model=res_high_po spiceprefix=X W=1 L=10 mult=1}
C {sky130_fd_pr/res_high_po.sym} 913.0 3150 0 0 {name=R52 model=res_high_po spiceprefix=X W=1 L=10 mult=1}
C {sky130_fd_pr/res_high_po.sym} 913.0 3310 0 0 {name=R53 model=res_high_po spiceprefix=X W=1 L=10 mult=1}
C {sky130_fd_pr/res_high_po.sym} 913.0 3470 0 0 {name=R54 model=res_high_po spiceprefix=X W=1 L=10 mult=1}
C {sky130_fd_pr/res_high_po.sym} 913.0 3630 0 0 {name=R55 model=res_high_po spiceprefix=X W=1 L=10 mult=1}
C {sky130_fd_pr/res_high_po.sym} 1103.0 3630 2 1 {name=R56 model=res_high_po spiceprefix=X W=1 L=10 mult=1}
C {sky130_fd_pr/res_high_po.sym} 1103.0 3470 2 1 {name=R57 model=res_high_po spiceprefix=X W=1 L=10 mult=1}
C {sky130_fd_pr/res_high_po.sym} 1103.0 3310 2 1 {name=R58 model=res_high_po spiceprefix=X W=1 L=10 mult=1}
C {sky130_fd_pr/res_high_po.sym} 1103.0 3150 2 1 {name=R59 model=res_high_po spiceprefix=X W=1 L=10 mult=1}
C {sky130_fd_pr/res_high_po.sym} 1103.0 2990 2 1 {name=R60 model=res_high_po spiceprefix=X W=1 L=10 mult=1}
C {sky130_fd_pr/res_high_po.sym} 1103.0 2830 2 1 {name=R61 model=res_high_po spiceprefix=X W=1 L=10 mult=1}
C {sky130_fd_pr/res_high_po.sym} 1293.0 2830 0 0 {name=R62 model=res_high_po spiceprefix=X W=1 L=10 mult=1}
C {sky130_fd_pr/res_high_po.sym} 1293.0 2990 0 0 {name=R63 model=res_high_po spiceprefix=X W=1 L=10 mult=1}
C {sky130_fd_pr/res_high_po.sym} 1293.0 3150 0 0 {name=R64 model=res_high_po spiceprefix=X W=1 L=10 mult=1}
C {sky130_fd_pr/res_high_po.sym} 1293.0 3310 0 0 {name=R65 model=res_high_po spiceprefix=X W=1 L=10 mult=1}
C {sky130_fd_pr/res_high_po.sym} 1293.0 3470 0 0 {name=R66 model=res_high_po spiceprefix=X W=1 L=10 mult=1}
C {sky130_fd_pr/res_high_po.sym} 1978.6 2830 0 0 {name=R20 model=res_high_po spiceprefix=X W=1 L=40 mult=1}
C {sky130_fd_pr/res_high_po.sym} 1978.6 2990 0 0 {name=R21 model=res_high_po spiceprefix=X W=1 L=40 mult=1}
C {sky130_fd_pr/res_high_po.sym} 1978.6 3150 0 0 {name=R22 model=res_high_po spiceprefix=X W=1 L=40 mult=1}
C {sky130_fd_pr/res_high_po.sym} 1978.6 3310 0 0 {name=R23 model=res_high_po spiceprefix=X W=1 L=40 mult=1}
C {sky130_fd_pr/res_high_po.sym} 1978.6 3470 0 0 {name=R24 model=res_high_po spiceprefix=X W=1 L=40 mult=1}
C {sky130_fd_pr/res_high_po.sym} 1978.6 3630 0 0 {name=R25 model=res_high_po spiceprefix=X W=1 L=40 mult=1}
C {sky130_fd_pr/res_high_po.sym} 2168.6 3630 2 1 {name=R26 model=res_high_po spiceprefix=X W=1 L=40 mult=1}
C {sky130_fd_pr/res_high_po.sym} 2168.6 3470 2 1 {name=R27 model=res_high_po spiceprefix=X W=1 L=40 mult=1}
C {sky130_fd_pr/res_high_po.sym} 2168.6 3310 2 1 {name=R28 model=res_high_po spiceprefix=X W=1 L=40 mult=1}
C {sky130_fd_pr/res_high_po.sym} 2168.6 3150 2 1 {name=R29 model=res_high_po spiceprefix=X W=1 L=40 mult=1}
C {sky130_fd_pr/res_high_po.sym} 2168.6 2990 2 1 {name=R30 model=res_high_po spiceprefix=X W=1 L=40 mult=1}
C {sky130_fd_pr/res_high_po.sym} 2168.6 2830 2 1 {name=R31 model=res_high_po spiceprefix=X W=1 L=40 mult=1}
C {sky130_fd_pr/res_high_po.sym} 2358.6 2830 0 0 {name=R32 model=res_high_po spiceprefix=X W=1 L=40 mult=1}
C {sky130_fd_pr/res_high_po.sym} 2358.6 2990 0 0 {name=R33 model=res_high_po spiceprefix=X W=1 L=40 mult=1}
C {sky130_fd_pr/res_high_po.sym} 2358.6 3150 0 0 {name=R34 model=res_high_po spiceprefix=X W=1 L=40 mult=1}
C {sky130_fd_pr/res_high_po.sym} 2358.6 3310 0 0 {name=R35 model=res_high_po spiceprefix=X W=1 L=40 mult=1}
C {sky130_fd_pr/res_high_po.sym} 2358.6 3470 0 0 {name=R36 model=res_high_po spiceprefix=X W=1 L=40 mult=1}
C {sky130_fd_pr/res_high_po.sym} 2358.6 3630 0 0 {name=R37 model=res_high_po spiceprefix=X W=1 L=40 mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1473.0 2830 0 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X W=32 L=32 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2538.6 2830 0 0 {name=C2 model=cap_mim_m3_1 spiceprefix=X W=70 L=70 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1945.1999999999998 910 0 0 {name=C3 model=cap_mim_m3_1 spiceprefix=X W=25 L=25 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2575.2 910 0 0 {name=C4 model=cap_mim_m3_1 spiceprefix=X W=25 L=25 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 478.6 1550 0 0 {name=C5 model=cap_mim_m3_1 spiceprefix=X W=25 L=25 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 509.79999999999995 2190 0 0 {name=C6 model=cap_mim_m3_1 spiceprefix=X W=25 L=25 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1249.6 2190 0 0 {name=C7 model=cap_mim_m3_1 spiceprefix=X W=25 L=25 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1929.6 2190 0 0 {name=C8 model=cap_mim_m3_1 spiceprefix=X W=25 L=25 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2705.0 2190 0 0 {name=C9 model=cap_mim_m3_1 spiceprefix=X W=25 L=25 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3074.2 2190 0 0 {name=C10 model=cap_mim_m3_1 spiceprefix=X W=10 L=10 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 853.4 1550 0 0 {name=C11 model=cap_mim_m3_1 spiceprefix=X W=10 L=10 MF=1}
N 289.79999999999995 140 289.79999999999995 240 {}
N 329.79999999999995 270 329.79999999999995 220 {}
N 329.79999999999995 220 289.79999999999995 220 {}
N 289.79999999999995 80 289.79999999999995 0 {}
N 289.79999999999995 300 289.79999999999995 540 {}
N 499.79999999999995 140 499.79999999999995 240 {}
N 499.79999999999995 300 499.79999999999995 400 {}
N 459.79999999999995 110 459.79999999999995 160 {}
N 459.79999999999995 160 499.79999999999995 160 {}
N 499.79999999999995 80 499.79999999999995 0 {}
N 499.79999999999995 460 499.79999999999995 540 {}
N 994.8 140 994.8 240 {}
N 994.8 80 994.8 0 {}
N 994.8 300 994.8 540 {}
N 1404.6 140 1404.6 540 {}
N 2088.2 80 2088.2 0 {}
N 2288.2 80 2288.2 0 {}
N 2675.6 80 2675.6 0 {}
N 329.79999999999995 110 459.79999999999995 110 {}
N 329.79999999999995 270 459.79999999999995 270 {}
N 2128.2 110 2248.2 110 {}
N -40 0 3011.0 0 {}
N -40 540 3011.0 540 {}
N 140 880 140 800 {}
N 492.6 880 492.6 800 {}
N 1008.0 910 1008.0 860 {}
N 1008.0 860 1048.0 860 {}
N 1048.0 880 1048.0 860 {}
N 1048.0 940 1048.0 1180 {}
N 1569.8 940 1569.8 1040 {}
N 1569.8 1100 1569.8 1180 {}
N 1945.1999999999998 940 1945.1999999999998 1180 {}
N 2355.2 940 2355.2 1040 {}
N 2355.2 1100 2355.2 1180 {}
N 2575.2 940 2575.2 1180 {}
N 329.79999999999995 110 459.79999999999995 110 {}
N 329.79999999999995 270 459.79999999999995 270 {}
N 2128.2 110 2248.2 110 {}
N -40 800 2735.2 800 {}
N -40 1180 2735.2 1180 {}
N 120 1580 120 1680 {}
N 120 1740 120 1820 {}
N 478.6 1580 478.6 1820 {}
N 853.4 1580 853.4 1820 {}
N 1323.6 1580 1323.6 1820 {}
N 1523.6 1580 1523.6 1820 {}
N 2126.3999999999996 1580 2126.3999999999996 1820 {}
N 2326.3999999999996 1580 2326.3999999999996 1820 {}
N 2635.3999999999996 1580 2635.3999999999996 1820 {}
N 3083.6 1550 3083.6 1600 {}
N 3083.6 1600 3123.6 1600 {}
N 3123.6 1580 3123.6 1600 {}
N 3123.6 1520 3123.6 1440 {}
N 329.79999999999995 110 459.79999999999995 110 {}
N 329.79999999999995 270 459.79999999999995 270 {}
N 2128.2 110 2248.2 110 {}
N 1363.6 1550 1483.6 1550 {}
N 2166.3999999999996 1550 2286.3999999999996 1550 {}
N -40 1440 3431.0 1440 {}
N -40 1820 3431.0 1820 {}
N 140 2220 140 2320 {}
N 140 2160 140 2080 {}
N 879.8 2220 879.8 2320 {}
N 879.8 2160 879.8 2080 {}
N 1659.6 2220 1659.6 2320 {}
N 1659.6 2160 1659.6 2080 {}
N 2329.6 2220 2329.6 2320 {}
N 2329.6 2160 2329.6 2080 {}
N 329.79999999999995 110 459.79999999999995 110 {}
N 329.79999999999995 270 459.79999999999995 270 {}
N 2128.2 110 2248.2 110 {}
N 1363.6 1550 1483.6 1550 {}
N 2166.3999999999996 1550 2286.3999999999996 1550 {}
N -40 2080 3403.3999999999996 2080 {}
N 160 2860 160 2960 {}
N 120 2830 120 2880 {}
N 120 2880 160 2880 {}
N 160 3020 160 3740 {}
N 563.0 2860 563.0 2960 {}
N 913.0 2860 913.0 2960 {}
N 913.0 3020 913.0 3120 {}
N 913.0 3180 913.0 3280 {}
N 913.0 3340 913.0 3440 {}
N 913.0 3500 913.0 3600 {}
N 913.0 3660 913.0 3680 {}
N 913.0 3680 1103.0 3680 {}
N 1103.0 3680 1103.0 3660 {}
N 1103.0 3600 1103.0 3500 {}
N 1103.0 3440 1103.0 3340 {}
N 1103.0 3280 1103.0 3180 {}
N 1103.0 3120 1103.0 3020 {}
N 1103.0 2960 1103.0 2860 {}
N 1103.0 2800 1103.0 2780 {}
N 1103.0 2780 1293.0 2780 {}
N 1293.0 2780 1293.0 2800 {}
N 1293.0 2860 1293.0 2960 {}
N 1293.0 3020 1293.0 3120 {}
N 1293.0 3180 1293.0 3280 {}
N 1293.0 3340 1293.0 3440 {}
N 913.0 2800 913.0 2720 {}
N 1293.0 3500 1293.0 3740 {}
N 1473.0 2860 1473.0 3740 {}
N 1978.6 2860 1978.6 2960 {}
N 1978.6 3020 1978.6 3120 {}
N 1978.6 3180 1978.6 3280 {}
N 1978.6 3340 1978.6 3440 {}
N 1978.6 3500 1978.6 3600 {}
N 1978.6 3660 1978.6 3680 {}
N 1978.6 3680 2168.6 3680 {}
N 2168.6 3680 2168.6 3660 {}
N 2168.6 3600 2168.6 3500 {}
N 2168.6 3440 2168.6 3340 {}
N 2168.6 3280 2168.6 3180 {}
N 2168.6 3120 2168.6 3020 {}
N 2168.6 2960 2168.6 2860 {}
N 2168.6 2800 2168.6 2780 {}
N 2168.6 2780 2358.6 2780 {}
N 2358.6 2780 2358.6 2800 {}
N 2358.6 2860 2358.6 2960 {}
N 2358.6 3020 2358.6 3120 {}
N 2358.6 3180 2358.6 3280 {}
N 2358.6 3340 2358.6 3440 {}
N 2358.6 3500 2358.6 3600 {}
N 1978.6 2800 1978.6 2720 {}
N 2358.6 3660 2358.6 3740 {}
N 2538.6 2860 2538.6 3740 {}
N 329.79999999999995 110 459.79999999999995 110 {}
N 329.79999999999995 270 459.79999999999995 270 {}
N 2128.2 110 2248.2 110 {}
N 1363.6 1550 1483.6 1550 {}
N 2166.3999999999996 1550 2286.3999999999996 1550 {}
N -40 2720 2851.0 2720 {}
N -40 3740 2851.0 3740 {}
N 289.79999999999995 190 249.79999999999995 190 {}
N 1420 1550 1420 1510 {}
N 2230 1550 2230 1510 {}
N 289.79999999999995 270 199.79999999999995 270 {}
N 499.79999999999995 270 589.8 270 {}
N 994.8 270 1084.8 270 {}
N 1404.6 110 1494.6 110 {}
N 1048.0 910 1138.0 910 {}
N 1569.8 1070 1659.8 1070 {}
N 1569.8 910 1659.8 910 {}
N 2355.2 1070 2445.2 1070 {}
N 2355.2 910 2445.2 910 {}
N 120 1710 210 1710 {}
N 120 1550 210 1550 {}
N 1323.6 1550 1233.6 1550 {}
N 1523.6 1550 1613.6 1550 {}
N 2126.3999999999996 1550 2036.3999999999996 1550 {}
N 2326.3999999999996 1550 2416.3999999999996 1550 {}
N 2635.3999999999996 1550 2725.3999999999996 1550 {}
N 160 2990 250 2990 {}
N 499.79999999999995 190 539.8 190 {}
N 1404.6 80 1404.6 60 {}
N 2190 110 2190 70 {}
N 499.79999999999995 110 589.8 110 {}
N 289.79999999999995 110 199.79999999999995 110 {}
N 994.8 110 1084.8 110 {}
N 2088.2 110 1998.1999999999998 110 {}
N 2288.2 110 2378.2 110 {}
N 2675.6 110 2765.6 110 {}
N 140 910 230 910 {}
N 492.6 910 582.6 910 {}
N 3123.6 1550 3213.6 1550 {}
N 140 2190 230 2190 {}
N 879.8 2190 969.8 2190 {}
N 1659.6 2190 1749.6 2190 {}
N 2329.6 2190 2419.6 2190 {}
N 509.79999999999995 2220 509.79999999999995 2240 {}
N 1249.6 2220 1249.6 2240 {}
N 1929.6 2220 1929.6 2240 {}
N 2705.0 2220 2705.0 2240 {}
N 3074.2 2220 3074.2 2240 {}
N 994.8 190 1034.8 190 {}
N 2088.2 140 2088.2 160 {}
N 2288.2 140 2288.2 160 {}
N 2355.2 880 2355.2 860 {}
N 2575.2 880 2575.2 860 {}
N 2675.6 140 2675.6 160 {}
N 120 1520 120 1500 {}
N 478.6 1520 478.6 1500 {}
N 140 940 140 960 {}
N 492.6 940 492.6 960 {}
N 1569.8 880 1569.8 860 {}
N 1945.1999999999998 880 1945.1999999999998 860 {}
N 1523.6 1520 1523.6 1500 {}
N 140 2380 140 2400 {}
N 509.79999999999995 2160 509.79999999999995 2140 {}
N 2126.3999999999996 1520 2126.3999999999996 1500 {}
N 879.8 2380 879.8 2400 {}
N 1249.6 2160 1249.6 2140 {}
N 120 1630 160 1630 {}
N 853.4 1520 853.4 1500 {}
N 1323.6 1520 1323.6 1500 {}
N 2326.3999999999996 1520 2326.3999999999996 1500 {}
N 1659.6 2380 1659.6 2400 {}
N 1929.6 2160 1929.6 2140 {}
N 2635.3999999999996 1520 2635.3999999999996 1500 {}
N 2329.6 2380 2329.6 2400 {}
N 2705.0 2160 2705.0 2140 {}
N 140 2270 180 2270 {}
N 140 2350 230 2350 {}
N 879.8 2270 919.8 2270 {}
N 879.8 2350 969.8 2350 {}
N 1659.6 2270 1699.6 2270 {}
N 1659.6 2350 1749.6 2350 {}
N 2329.6 2270 2369.6 2270 {}
N 2329.6 2350 2419.6 2350 {}
N 160 2800 160 2780 {}
N 160 2830 250 2830 {}
N 563.0 2800 563.0 2780 {}
N 3074.2 2160 3074.2 2140 {}
N 160 2910 200 2910 {}
N 563.0 3020 563.0 3040 {}
N 563.0 2910 603.0 2910 {}
N 1103.0 3390 1143.0 3390 {}
N 1473.0 2800 1473.0 2780 {}
N 2358.6 2910 2398.6 2910 {}
N 2538.6 2800 2538.6 2780 {}
C {iopin.sym} -240 -132 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -240 3860 0 0 {name=p_vss lab=vss}
C {iopin.sym} 3691.0 -12 0 0 {name=p_vbp_tail lab=vbp_tail}
C {iopin.sym} 3691.0 48 0 0 {name=p_vbn lab=vbn}
C {iopin.sym} 3691.0 108 0 0 {name=p_vbp lab=vbp}
C {iopin.sym} 3691.0 168 0 0 {name=p_vref_n lab=vref_n}
C {iopin.sym} 3691.0 228 0 0 {name=p_vref_p lab=vref_p}
C {iopin.sym} 3691.0 288 0 0 {name=p_vbn_boost lab=vbn_boost}
C {iopin.sym} 3691.0 348 0 0 {name=p_vbp_boost lab=vbp_boost}
C {iopin.sym} 3691.0 408 0 0 {name=p_vcm lab=vcm}
C {iopin.sym} 3691.0 468 0 0 {name=p_vcmi lab=vcmi}
C {iopin.sym} 3691.0 528 0 0 {name=p_vwell lab=vwell}
T {fantail_bias} -80 -242 0 0 0.6 0.6 {}
T {constant-gm core} 0 -70 0 0 0.35 0.35 {layer=8}
T {wide, so the sinks under the PMOS
references keep headroom at the
cold corners} 5 282 0 0 0.2 0.2 {layer=4}
T {long for supply rejection} 600 122 0 0 0.2 0.2 {layer=4}
T {four times XM1} 600 282 0 0 0.2 0.2 {layer=4}
T {9.3 uA in the core at tt} 600 406 0 0 0.2 0.2 {layer=4}
T {start-up} 904.8 -70 0 0 0.35 0.35 {layer=8}
T {weak pull-up, under 1 uA at every
corner} 1095 122 0 0 0.2 0.2 {layer=4}
T {copies the core current, so su
falls once the core runs} 1095 282 0 0 0.2 0.2 {layer=4}
T {pulls pg low while su is high. Not
into ng, because Vtn + |Vtp|
exceeds 1.71 V at ss_cold} 1505 122 0 0 0.2 0.2 {layer=4}
T {PMOS sources for the NMOS references} 1860.0 -70 0 0 0.35 0.35 {layer=8}
T {twice the core current} 1865 122 0 0 0.2 0.2 {layer=4}
T {37 uA, so the booster_p tail
gets 0.26 mA through its seven fingers} 2388 122 0 0 0.2 0.2 {layer=4}
T {near the sinks' current density in
XM25} 2776 122 0 0 0.2 0.2 {layer=4}
T {vbn current from the tail and source references} 0 730 0 0 0.35 0.35 {layer=8}
T {an eighth of the tail} 240 922 0 0 0.2 0.2 {layer=4}
T {a quarter of a source, trimmed for
cmfb at vbp} 593 922 0 0 0.2 0.2 {layer=4}
T {NMOS cascode bias} 948.0 730 0 0 0.35 0.35 {layer=8}
T {about four times the sinks'
current density, trimmed for
vref_n} 1148 922 0 0 0.2 0.2 {layer=4}
T {one booster_p tail finger, 1:7} 2405 1082 0 0 0.2 0.2 {layer=4}
T {vbn reference} 1469.8 730 0 0 0.35 0.35 {layer=8}
T {1.5 times XM21, so XM21 sits near
vref_n like the sinks} 1670 922 0 0 0.2 0.2 {layer=4}
T {1:4 against each sink, in the same
2 um fingers} 1670 1082 0 0 0.2 0.2 {layer=4}
T {vbp_boost reference} 2205.2 730 0 0 0.35 0.35 {layer=8}
T {vref_n replica} 0 1370 0 0 0.35 0.35 {layer=8}
T {with XM20, puts the sinks 60 to
110 mV over Vdsat across the
corners} 220 1562 0 0 0.2 0.2 {layer=4}
T {only needs to stay saturated} 220 1722 0 0 0.2 0.2 {layer=4}
T {on the replica's gate, the
dominant pole of its loop, as XC9} 579 1526 0 0 0.2 0.2 {layer=4}
T {as XC10} 953 1526 0 0 0.2 0.2 {layer=4}
T {NMOS sinks for the PMOS references} 1162.6 1370 0 0 0.35 0.35 {layer=8}
T {copies XM1} 1168 1562 0 0 0.2 0.2 {layer=4}
T {0.225 mA, a quarter of the tail} 1624 1562 0 0 0.2 0.2 {layer=4}
T {42 uA, a quarter of the fixed
source} 1847 1562 0 0 0.2 0.2 {layer=4}
T {30 uA, 4 uA/um in XM45} 2426 1562 0 0 0.2 0.2 {layer=4}
T {vref_p replica current} 2735 1562 0 0 0.2 0.2 {layer=4}
T {PMOS cascode bias} 3023.6 1370 0 0 0.35 0.35 {layer=8}
T {a quarter of the mirror's W/L} 3224 1562 0 0 0.2 0.2 {layer=4}
T {vbp_tail reference} 0 2010 0 0 0.35 0.35 {layer=8}
T {1:4 against the tail, in the same
2 um fingers} 240 2202 0 0 0.2 0.2 {layer=4}
T {four times XM41, own well} 240 2362 0 0 0.2 0.2 {layer=4}
T {vbp reference} 779.8 2010 0 0 0.35 0.35 {layer=8}
T {1:4 against each fixed source, in
the same 2 um fingers} 980 2202 0 0 0.2 0.2 {layer=4}
T {vbn_boost reference} 1509.6 2010 0 0 0.35 0.35 {layer=8}
T {one booster_n tail finger, 1:5} 1680 2202 0 0 0.2 0.2 {layer=4}
T {as the tail reference, 1 uA/um} 1680 2362 0 0 0.2 0.2 {layer=4}
T {vref_p replica} 2209.6 2010 0 0 0.35 0.35 {layer=8}
T {also carries the well divider} 2430 2202 0 0 0.2 0.2 {layer=4}
T {own well; trimmed so vref_p keeps
the sources 50 to 90 mV over Vdsat} 2430 2362 0 0 0.2 0.2 {layer=4}
T {on the replica's gate: placed on
vref_p instead, it let this loop
oscillate at 75 MHz} 2805 2166 0 0 0.2 0.2 {layer=4}
T {0.2 pF against booster kickback,
small enough to keep this pole
above the loop's crossover} 3174 2166 0 0 0.2 0.2 {layer=4}
T {where a deeper well would leave the cascode almost no Vt and forward-bias its sources.} 0 2650 0 0 0.35 0.35 {layer=8}
T {weak inversion at every corner} 260 2842 0 0 0.2 0.2 {layer=4}
T {the core current} 260 3002 0 0 0.2 0.2 {layer=4}
T {vcm divider, 9 units over 8, for 0.53 VDD} 823.0 2650 0 0 0.35 0.35 {layer=8}
T {10 um units: 15 kOhm seen from vcm,
30 uA. With 35 um units vcm still
drifted 1 mV over the held record} 960 3630 0 0 0.2 0.2 {layer=4}
T {2 pF against the CMFB's Cr} 1573 2806 0 0 0.2 0.2 {layer=4}
T {vcmi divider, 13 units over 5} 1888.6 2650 0 0 0.35 0.35 {layer=8}
T {10 pF, takes the Cs top-plate
charge each track phase} 2639 2806 0 0 0.2 0.2 {layer=4}
C {lab_pin.sym} 249.79999999999995 190 0 0 {name=l1 lab=ng}
C {lab_pin.sym} 954.8 270 0 0 {name=l2 lab=ng}
C {lab_pin.sym} 1420 1510 0 1 {name=l3 lab=ng}
C {lab_pin.sym} 2230 1510 0 1 {name=l4 lab=ng}
C {lab_pin.sym} 2595.3999999999996 1550 0 0 {name=l5 lab=ng}
C {lab_pin.sym} 120 2990 0 0 {name=l6 lab=ng}
C {lab_pin.sym} -40 540 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 199.79999999999995 270 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 589.8 270 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 479.79999999999995 430 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 954.8 110 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1084.8 270 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1494.6 110 0 1 {name=l13 lab=vss}
C {lab_pin.sym} -40 1180 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1138.0 910 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1659.8 1070 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1659.8 910 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 2445.2 1070 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 2445.2 910 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -40 1820 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 210 1710 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 210 1550 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1233.6 1550 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1613.6 1550 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 2036.3999999999996 1550 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 2416.3999999999996 1550 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 2725.3999999999996 1550 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -40 3740 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 250 2990 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 543.0 2830 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 543.0 2990 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 893.0 2830 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 893.0 2990 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 893.0 3150 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 893.0 3310 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 893.0 3470 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 893.0 3630 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1083.0 3630 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1083.0 3470 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1083.0 3310 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 1083.0 3150 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1083.0 2990 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1083.0 2830 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1273.0 2830 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 1273.0 2990 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1273.0 3150 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1273.0 3310 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1273.0 3470 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 1958.6 2830 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1958.6 2990 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1958.6 3150 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1958.6 3310 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 1958.6 3470 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1958.6 3630 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 2148.6 3630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 2148.6 3470 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 2148.6 3310 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 2148.6 3150 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 2148.6 2990 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2148.6 2830 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 2338.6 2830 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 2338.6 2990 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 2338.6 3150 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2338.6 3310 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 2338.6 3470 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 2338.6 3630 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 539.8 190 0 1 {name=l67 lab=pg}
C {lab_pin.sym} 1404.6 60 0 1 {name=l68 lab=pg}
C {lab_pin.sym} 2190 70 0 1 {name=l69 lab=pg}
C {lab_pin.sym} 2635.6 110 0 0 {name=l70 lab=pg}
C {lab_pin.sym} -40 0 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 589.8 110 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 199.79999999999995 110 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1084.8 110 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 1998.1999999999998 110 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 2378.2 110 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 2765.6 110 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} -40 800 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 230 910 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 582.6 910 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} -40 1440 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 3213.6 1550 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} -40 2080 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 230 2190 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 969.8 2190 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1749.6 2190 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 2419.6 2190 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} -40 2720 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 509.79999999999995 2240 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1249.6 2240 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 1929.6 2240 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2705.0 2240 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 3074.2 2240 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1034.8 190 0 1 {name=l94 lab=su}
C {lab_pin.sym} 1364.6 110 0 0 {name=l95 lab=su}
C {lab_pin.sym} 2088.2 160 0 0 {name=l96 lab=ncas}
C {lab_pin.sym} 1008.0 910 0 0 {name=l97 lab=ncas}
C {lab_pin.sym} 1529.8 910 0 0 {name=l98 lab=ncas}
C {lab_pin.sym} 2315.2 910 0 0 {name=l99 lab=ncas}
C {lab_pin.sym} 80 1550 0 0 {name=l100 lab=ncas}
C {lab_pin.sym} 2288.2 160 0 1 {name=l101 lab=vbp_boost}
C {lab_pin.sym} 2315.2 1070 0 0 {name=l102 lab=vbp_boost}
C {lab_pin.sym} 2355.2 860 0 1 {name=l103 lab=vbp_boost}
C {lab_pin.sym} 2575.2 860 0 1 {name=l104 lab=vbp_boost}
C {lab_pin.sym} 2675.6 160 0 1 {name=l105 lab=gn_rep}
C {lab_pin.sym} 80 1710 0 0 {name=l106 lab=gn_rep}
C {lab_pin.sym} 120 1500 0 1 {name=l107 lab=gn_rep}
C {lab_pin.sym} 478.6 1500 0 1 {name=l108 lab=gn_rep}
C {lab_pin.sym} 140 960 0 1 {name=l109 lab=vbn}
C {lab_pin.sym} 492.6 960 0 1 {name=l110 lab=vbn}
C {lab_pin.sym} 1529.8 1070 0 0 {name=l111 lab=vbn}
C {lab_pin.sym} 1569.8 860 0 1 {name=l112 lab=vbn}
C {lab_pin.sym} 1945.1999999999998 860 0 1 {name=l113 lab=vbn}
C {lab_pin.sym} 100 910 0 0 {name=l114 lab=vbp_tail}
C {lab_pin.sym} 1523.6 1500 0 1 {name=l115 lab=vbp_tail}
C {lab_pin.sym} 100 2190 0 0 {name=l116 lab=vbp_tail}
C {lab_pin.sym} 140 2400 0 1 {name=l117 lab=vbp_tail}
C {lab_pin.sym} 509.79999999999995 2140 0 1 {name=l118 lab=vbp_tail}
C {lab_pin.sym} 452.6 910 0 0 {name=l119 lab=vbp}
C {lab_pin.sym} 2126.3999999999996 1500 0 0 {name=l120 lab=vbp}
C {lab_pin.sym} 839.8 2190 0 0 {name=l121 lab=vbp}
C {lab_pin.sym} 879.8 2400 0 1 {name=l122 lab=vbp}
C {lab_pin.sym} 1249.6 2140 0 1 {name=l123 lab=vbp}
C {lab_pin.sym} 160 1630 0 1 {name=l124 lab=vref_n}
C {lab_pin.sym} 853.4 1500 0 1 {name=l125 lab=vref_n}
C {lab_pin.sym} 1323.6 1500 0 0 {name=l126 lab=pcas}
C {lab_pin.sym} 3083.6 1550 0 0 {name=l127 lab=pcas}
C {lab_pin.sym} 100 2350 0 0 {name=l128 lab=pcas}
C {lab_pin.sym} 839.8 2350 0 0 {name=l129 lab=pcas}
C {lab_pin.sym} 1619.6 2350 0 0 {name=l130 lab=pcas}
C {lab_pin.sym} 2289.6 2350 0 0 {name=l131 lab=pcas}
C {lab_pin.sym} 2326.3999999999996 1500 0 1 {name=l132 lab=vbn_boost}
C {lab_pin.sym} 1619.6 2190 0 0 {name=l133 lab=vbn_boost}
C {lab_pin.sym} 1659.6 2400 0 1 {name=l134 lab=vbn_boost}
C {lab_pin.sym} 1929.6 2140 0 1 {name=l135 lab=vbn_boost}
C {lab_pin.sym} 2635.3999999999996 1500 0 1 {name=l136 lab=gp_rep}
C {lab_pin.sym} 2289.6 2190 0 0 {name=l137 lab=gp_rep}
C {lab_pin.sym} 2329.6 2400 0 1 {name=l138 lab=gp_rep}
C {lab_pin.sym} 2705.0 2140 0 1 {name=l139 lab=gp_rep}
C {lab_pin.sym} 180 2270 0 1 {name=l140 lab=xp_tail}
C {lab_pin.sym} 230 2350 0 1 {name=l141 lab=xp_tail}
C {lab_pin.sym} 919.8 2270 0 1 {name=l142 lab=xp_vbp}
C {lab_pin.sym} 969.8 2350 0 1 {name=l143 lab=xp_vbp}
C {lab_pin.sym} 1699.6 2270 0 1 {name=l144 lab=xp_boost}
C {lab_pin.sym} 1749.6 2350 0 1 {name=l145 lab=xp_boost}
C {lab_pin.sym} 2369.6 2270 0 1 {name=l146 lab=vref_p}
C {lab_pin.sym} 2419.6 2350 0 1 {name=l147 lab=vref_p}
C {lab_pin.sym} 160 2780 0 1 {name=l148 lab=vref_p}
C {lab_pin.sym} 250 2830 0 1 {name=l149 lab=vref_p}
C {lab_pin.sym} 563.0 2780 0 1 {name=l150 lab=vref_p}
C {lab_pin.sym} 3074.2 2140 0 1 {name=l151 lab=vref_p}
C {lab_pin.sym} 200 2910 0 1 {name=l152 lab=well_diode}
C {lab_pin.sym} 563.0 3040 0 1 {name=l153 lab=well_diode}
C {lab_pin.sym} 603.0 2910 0 1 {name=l154 lab=vwell}
C {lab_pin.sym} 1143.0 3390 0 1 {name=l155 lab=vcm}
C {lab_pin.sym} 1473.0 2780 0 1 {name=l156 lab=vcm}
C {lab_pin.sym} 2398.6 2910 0 1 {name=l157 lab=vcmi}
C {lab_pin.sym} 2538.6 2780 0 1 {name=l158 lab=vcmi}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740.0 3150 0 0 {name=C12 model=cap_mim_m3_1 spiceprefix=X W=35 L=35 MF=1}
N 740.0 3120 740.0 3100 {}
N 740.0 3180 740.0 3200 {}
C {lab_pin.sym} 740.0 3100 0 1 {name=l200 lab=vwell}
C {lab_pin.sym} 740.0 3200 0 1 {name=l201 lab=vdd}
T {2.5 pF holds the well against the
cascode drains' junctions} 780 3126 0 0 0.2 0.2 {layer=4}
