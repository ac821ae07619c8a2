v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=csa}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=sum}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=out}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=rst_shaper}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=8.13e-06 l=8.13e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=p7 lab=csa}
C {lab_pin.sym} 0 30 0 0 {name=p8 lab=inner}
T {C1 unit 100 fF} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2 model=cap_cmim w=8.13e-06 l=8.13e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=p9 lab=csa}
C {lab_pin.sym} 400 30 0 0 {name=p10 lab=inner}
T {C1 unit 100 fF} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C3 model=cap_cmim w=8.13e-06 l=8.13e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=p11 lab=csa}
C {lab_pin.sym} 800 30 0 0 {name=p12 lab=inner}
T {C1 unit 100 fF} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C4 model=cap_cmim w=8.13e-06 l=8.13e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=p13 lab=csa}
C {lab_pin.sym} 1200 30 0 0 {name=p14 lab=inner}
T {C1 unit 100 fF} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C5 model=cap_cmim w=8.13e-06 l=8.13e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=p15 lab=csa}
C {lab_pin.sym} 1600 30 0 0 {name=p16 lab=inner}
T {C1 unit 100 fF} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C6 model=cap_cmim w=8.13e-06 l=8.13e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=p17 lab=csa}
C {lab_pin.sym} 2000 30 0 0 {name=p18 lab=inner}
T {C1 unit 100 fF} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C7 model=cap_cmim w=8.13e-06 l=8.13e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=p19 lab=csa}
C {lab_pin.sym} 0 330 0 0 {name=p20 lab=inner}
T {C1 unit 100 fF} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=C8 model=cap_cmim w=8.13e-06 l=8.13e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=p21 lab=csa}
C {lab_pin.sym} 400 330 0 0 {name=p22 lab=inner}
T {C1 unit 100 fF} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=C9 model=cap_cmim w=8.13e-06 l=8.13e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=p23 lab=csa}
C {lab_pin.sym} 800 330 0 0 {name=p24 lab=inner}
T {C1 unit 100 fF} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=C10 model=cap_cmim w=8.13e-06 l=8.13e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=p25 lab=csa}
C {lab_pin.sym} 1200 330 0 0 {name=p26 lab=inner}
T {C1 unit 100 fF} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=C11 model=cap_cmim w=8.13e-06 l=8.13e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=p27 lab=csa}
C {lab_pin.sym} 1600 330 0 0 {name=p28 lab=inner}
T {C1 unit 100 fF} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 300 0 0 {name=C12 model=cap_cmim w=8.13e-06 l=8.13e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=p29 lab=csa}
C {lab_pin.sym} 2000 330 0 0 {name=p30 lab=inner}
T {C1 unit 100 fF} 2040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C13 model=cap_cmim w=8.13e-06 l=8.13e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=p31 lab=csa}
C {lab_pin.sym} 0 630 0 0 {name=p32 lab=inner}
T {C1 unit 100 fF} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=C14 model=cap_cmim w=8.13e-06 l=8.13e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=p33 lab=sum}
C {lab_pin.sym} 400 630 0 0 {name=p34 lab=out}
T {C2 unit 100 fF} 440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=C15 model=cap_cmim w=8.13e-06 l=8.13e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=p35 lab=sum}
C {lab_pin.sym} 800 630 0 0 {name=p36 lab=out}
T {C2 unit 100 fF} 840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R1 w=5e-07 l=2.98e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=p37 lab=inner}
C {lab_pin.sym} 1200 630 0 0 {name=p38 lab=r1_1}
T {R1 segment 15.5 kohm. RC is 37.6 ns, because the amplifiers and the core wiring delay the peak by 8 to 16 ns} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=R2 w=5e-07 l=2.98e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 570 0 0 {name=p39 lab=r1_1}
C {lab_pin.sym} 1600 630 0 0 {name=p40 lab=sum}
T {R1 segment 15.5 kohm} 1640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 600 0 0 {name=R3 w=5e-07 l=2.98e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 570 0 0 {name=p41 lab=sum}
C {lab_pin.sym} 2000 630 0 0 {name=p42 lab=r2_1}
T {R2 segment 15.5 kohm} 2040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R4 w=5e-07 l=2.98e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=p43 lab=r2_1}
C {lab_pin.sym} 0 930 0 0 {name=p44 lab=r2_2}
T {R2 segment 15.5 kohm} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=R5 w=5e-07 l=2.98e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 0 {name=p45 lab=r2_2}
C {lab_pin.sym} 400 930 0 0 {name=p46 lab=r2_3}
T {R2 segment 15.5 kohm} 440 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 900 0 0 {name=R6 w=5e-07 l=2.98e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 870 0 0 {name=p47 lab=r2_3}
C {lab_pin.sym} 800 930 0 0 {name=p48 lab=r2_4}
T {R2 segment 15.5 kohm} 840 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=R7 w=5e-07 l=2.98e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 870 0 0 {name=p49 lab=r2_4}
C {lab_pin.sym} 1200 930 0 0 {name=p50 lab=r2_5}
T {R2 segment 15.5 kohm} 1240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 900 0 0 {name=R8 w=5e-07 l=2.98e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 870 0 0 {name=p51 lab=r2_5}
C {lab_pin.sym} 1600 930 0 0 {name=p52 lab=r2_6}
T {R2 segment 15.5 kohm} 1640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 900 0 0 {name=R9 w=5e-07 l=2.98e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 870 0 0 {name=p53 lab=r2_6}
C {lab_pin.sym} 2000 930 0 0 {name=p54 lab=r2_7}
T {R2 segment 15.5 kohm} 2040 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R10 w=5e-07 l=2.98e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=p55 lab=r2_7}
C {lab_pin.sym} 0 1230 0 0 {name=p56 lab=r2_8}
T {R2 segment 15.5 kohm} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=R11 w=5e-07 l=2.98e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1170 0 0 {name=p57 lab=r2_8}
C {lab_pin.sym} 400 1230 0 0 {name=p58 lab=r2_9}
T {R2 segment 15.5 kohm} 440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=R12 w=5e-07 l=2.98e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1170 0 0 {name=p59 lab=r2_9}
C {lab_pin.sym} 800 1230 0 0 {name=p60 lab=r2_10}
T {R2 segment 15.5 kohm} 840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=R13 w=5e-07 l=2.98e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=p61 lab=r2_10}
C {lab_pin.sym} 1200 1230 0 0 {name=p62 lab=r2_11}
T {R2 segment 15.5 kohm} 1240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1200 0 0 {name=R14 w=5e-07 l=2.98e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1170 0 0 {name=p63 lab=r2_11}
C {lab_pin.sym} 1600 1230 0 0 {name=p64 lab=r2_12}
T {R2 segment 15.5 kohm} 1640 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1200 0 0 {name=R15 w=5e-07 l=2.98e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1170 0 0 {name=p65 lab=r2_12}
C {lab_pin.sym} 2000 1230 0 0 {name=p66 lab=out}
T {R2 segment 15.5 kohm} 2040 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=M1 l=1.3e-07 w=3e-06 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06}
C {lab_pin.sym} 20 1470 0 0 {name=p67 lab=inner}
C {lab_pin.sym} -20 1500 0 0 {name=p68 lab=switch_gate}
C {lab_pin.sym} 20 1530 0 0 {name=p69 lab=sum}
C {lab_pin.sym} 20 1500 0 0 {name=p70 lab=vdd}
T {S2 across R1, about 1.7 kohm so its zero on C1 keeps the reset loop stable} 60 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=M2 l=1.3e-07 w=8e-06 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05}
C {lab_pin.sym} 420 1470 0 0 {name=p71 lab=sum}
C {lab_pin.sym} 380 1500 0 0 {name=p72 lab=switch_gate}
C {lab_pin.sym} 420 1530 0 0 {name=p73 lab=out}
C {lab_pin.sym} 420 1500 0 0 {name=p74 lab=vdd}
T {S3 across C2} 460 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=M3 l=1.3e-07 w=1.5e-06 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06}
C {lab_pin.sym} 820 1470 0 0 {name=p75 lab=sum}
C {lab_pin.sym} 780 1500 0 0 {name=p76 lab=dummy_gate}
C {lab_pin.sym} 820 1530 0 0 {name=p77 lab=sum}
C {lab_pin.sym} 820 1500 0 0 {name=p78 lab=vdd}
T {S2 dummy at sum} 860 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=M4 l=1.3e-07 w=1.5e-06 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06}
C {lab_pin.sym} 1220 1470 0 0 {name=p79 lab=inner}
C {lab_pin.sym} 1180 1500 0 0 {name=p80 lab=dummy_gate}
C {lab_pin.sym} 1220 1530 0 0 {name=p81 lab=inner}
C {lab_pin.sym} 1220 1500 0 0 {name=p82 lab=vdd}
T {The charge S2 leaves on inner reaches sum through R1 later, so it gets its own dummy} 1260 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1500 0 0 {name=M5 l=1.3e-07 w=4e-06 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 1620 1470 0 0 {name=p83 lab=sum}
C {lab_pin.sym} 1580 1500 0 0 {name=p84 lab=dummy_gate}
C {lab_pin.sym} 1620 1530 0 0 {name=p85 lab=sum}
C {lab_pin.sym} 1620 1500 0 0 {name=p86 lab=vdd}
T {S3 dummy at sum} 1660 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=M6 l=1.3e-07 w=1e-06 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 2020 1470 0 0 {name=p87 lab=switch_gate}
C {lab_pin.sym} 1980 1500 0 0 {name=p88 lab=rst_shaper}
C {lab_pin.sym} 2020 1530 0 0 {name=p89 lab=vss}
C {lab_pin.sym} 2020 1500 0 0 {name=p90 lab=vss}
T {switch driver} 2060 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M7 l=1.3e-07 w=2e-06 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 20 1770 0 0 {name=p91 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=p92 lab=rst_shaper}
C {lab_pin.sym} 20 1830 0 0 {name=p93 lab=switch_gate}
C {lab_pin.sym} 20 1800 0 0 {name=p94 lab=vdd}
T {switch driver} 60 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=M8 l=1.3e-07 w=1e-06 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 420 1770 0 0 {name=p95 lab=dummy_gate}
C {lab_pin.sym} 380 1800 0 0 {name=p96 lab=switch_gate}
C {lab_pin.sym} 420 1830 0 0 {name=p97 lab=vss}
C {lab_pin.sym} 420 1800 0 0 {name=p98 lab=vss}
T {dummy driver} 460 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=M9 l=1.3e-07 w=2e-06 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 820 1770 0 0 {name=p99 lab=vdd}
C {lab_pin.sym} 780 1800 0 0 {name=p100 lab=switch_gate}
C {lab_pin.sym} 820 1830 0 0 {name=p101 lab=dummy_gate}
C {lab_pin.sym} 820 1800 0 0 {name=p102 lab=vdd}
T {dummy driver} 860 1740 0 0 0.2 0.2 {}
