v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=sig}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=thr}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=ib}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=mask}
C {ipin.sym} -400 -80 0 0 {name=p7 lab=clear}
C {opin.sym} -400 -60 0 0 {name=p8 lab=cmp}
C {opin.sym} -400 -40 0 0 {name=p9 lab=hit}
T {BIAS} -40 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB1 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 20 -30 0 0 {name=p10 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=p11 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=p12 lab=ib}
C {lab_pin.sym} 20 0 0 0 {name=p13 lab=vdd}
T {receives 10 uA sink} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MB2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 320 -30 0 0 {name=p14 lab=vdd}
C {lab_pin.sym} 320 30 0 0 {name=p15 lab=nbias}
C {lab_pin.sym} 280 0 0 0 {name=p16 lab=ib}
C {lab_pin.sym} 320 0 0 0 {name=p17 lab=vdd}
T {half of MB1} 340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MB3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 -30 0 0 {name=p18 lab=nbias}
C {lab_pin.sym} 620 30 0 0 {name=p19 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=p20 lab=nbias}
C {lab_pin.sym} 620 0 0 0 {name=p21 lab=vss}
T {unit tail, 5 uA} 640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MT1 l=1u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.86p ad=4.86p ps=30.86u pd=30.86u}
C {lab_pin.sym} 920 -30 0 0 {name=p22 lab=tail1}
C {lab_pin.sym} 920 30 0 0 {name=p23 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=p24 lab=nbias}
C {lab_pin.sym} 920 0 0 0 {name=p25 lab=vss}
T {60 uA} 940 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MT2 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.82p ad=1.82p ps=11.82u pd=11.82u}
C {lab_pin.sym} 1220 -30 0 0 {name=p26 lab=tail2}
C {lab_pin.sym} 1220 30 0 0 {name=p27 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=p28 lab=nbias}
C {lab_pin.sym} 1220 0 0 0 {name=p29 lab=vss}
T {20 uA} 1240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MT3 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.82p ad=1.82p ps=11.82u pd=11.82u}
C {lab_pin.sym} 1520 -30 0 0 {name=p30 lab=tail3}
C {lab_pin.sym} 1520 30 0 0 {name=p31 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=p32 lab=nbias}
C {lab_pin.sym} 1520 0 0 0 {name=p33 lab=vss}
T {20 uA} 1540 -50 0 0 0.2 0.2 {}
T {PREAMPLIFIER} -40 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M1 l=1u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=25.52p ad=25.52p ps=142.4u pd=142.4u}
C {lab_pin.sym} 20 370 0 0 {name=p42 lab=stage1_sig}
C {lab_pin.sym} 20 430 0 0 {name=p43 lab=tail1}
C {lab_pin.sym} -20 400 0 0 {name=p44 lab=sig}
C {lab_pin.sym} 20 400 0 0 {name=p45 lab=vss}
T {128 um2 for the offset. L is 1u because a 2u channel lags the input by about 1 ns. No cascode, because at fast process, 1.08 V and 125 C the tail sits only 0.49 V under vdd. tt: 34 uA, gm/Id 25, Vds - Vdsat 218 mV. ss_1v08_125: 56 mV. ff, 1.08 V, 125 C: 53 uA, gm/Id 18, 77 mV} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M2 l=1u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=25.52p ad=25.52p ps=142.4u pd=142.4u}
C {lab_pin.sym} 320 370 0 0 {name=p46 lab=stage1_thr}
C {lab_pin.sym} 320 430 0 0 {name=p47 lab=tail1}
C {lab_pin.sym} 280 400 0 0 {name=p48 lab=thr}
C {lab_pin.sym} 320 400 0 0 {name=p49 lab=vss}
T {matched to M1} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=R1 w=1e-6 l=57.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=p58 lab=stage1_cm}
C {lab_pin.sym} 1200 430 0 0 {name=p59 lab=stage1_sig}
T {15 kohm to the common-mode node. It carries only the shift current, so its mismatch adds little offset. Stage gain 6.1 to 7.7 over the corners} 1230 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 400 0 0 {name=R2 w=1e-6 l=57.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 370 0 0 {name=p60 lab=stage1_cm}
C {lab_pin.sym} 1500 430 0 0 {name=p61 lab=stage1_thr}
T {matched to R1} 1530 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M3 l=1u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.36p ad=13.36p ps=75.34u pd=75.34u}
C {lab_pin.sym} 20 570 0 0 {name=p62 lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=p63 lab=stage1_sig}
C {lab_pin.sym} -20 600 0 0 {name=p64 lab=load_gate}
C {lab_pin.sym} 20 600 0 0 {name=p65 lab=vdd}
T {Gates sit about 0.1 V below the common mode of the outputs, so the outputs rest above a diode load and M1 stays saturated at 1.08 V and 125 C. 64/1 keeps Vdsat near 0.2 V at ff. tt: 40 uA, gm/Id 13, Vds - Vdsat 199 mV. ff, 1.08 V, 125 C: 45 mV. ff_1v32_125: 19 mV, the least of the stage} 40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M4 l=1u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.36p ad=13.36p ps=75.34u pd=75.34u}
C {lab_pin.sym} 320 570 0 0 {name=p66 lab=vdd}
C {lab_pin.sym} 320 630 0 0 {name=p67 lab=stage1_thr}
C {lab_pin.sym} 280 600 0 0 {name=p68 lab=load_gate}
C {lab_pin.sym} 320 600 0 0 {name=p69 lab=vdd}
T {matched to M3} 340 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M5 l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 620 570 0 0 {name=p70 lab=stage2_sig}
C {lab_pin.sym} 620 630 0 0 {name=p71 lab=tail2}
C {lab_pin.sym} 580 600 0 0 {name=p72 lab=stage1_sig}
C {lab_pin.sym} 620 600 0 0 {name=p73 lab=vss}
T {3 um2, offset divided by stage 1} 640 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M6 l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 920 570 0 0 {name=p74 lab=stage2_thr}
C {lab_pin.sym} 920 630 0 0 {name=p75 lab=tail2}
C {lab_pin.sym} 880 600 0 0 {name=p76 lab=stage1_thr}
C {lab_pin.sym} 920 600 0 0 {name=p77 lab=vss}
T {matched to M5} 940 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R3 w=1e-6 l=69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=p78 lab=vdd}
C {lab_pin.sym} 1200 630 0 0 {name=p79 lab=stage2_sig}
T {18 kohm, so that M5 stays saturated when stage 1 rests high at ff_1v32_125} 1230 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 600 0 0 {name=R4 w=1e-6 l=69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 570 0 0 {name=p80 lab=vdd}
C {lab_pin.sym} 1500 630 0 0 {name=p81 lab=stage2_thr}
T {matched to R3} 1530 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 400 0 0 {name=R5 w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 370 0 0 {name=p178 lab=stage1_cm}
C {lab_pin.sym} 1800 430 0 0 {name=p179 lab=load_gate}
T {1.6 kohm level shift} 1830 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MT4 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.06p ad=1.06p ps=7.06u pd=7.06u}
C {lab_pin.sym} 1820 570 0 0 {name=p180 lab=load_gate}
C {lab_pin.sym} 1820 630 0 0 {name=p181 lab=vss}
C {lab_pin.sym} 1780 600 0 0 {name=p182 lab=nbias}
C {lab_pin.sym} 1820 600 0 0 {name=p183 lab=vss}
T {Two tail units (12 uA at tt) through R5 and half through each of R1 and R2. The shift follows the bias current, which rises at fast process where the outputs need it most.} 1840 550 0 0 0.2 0.2 {}
T {CONVERSION} -40 740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M7 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 770 0 0 {name=p82 lab=swing}
C {lab_pin.sym} 20 830 0 0 {name=p83 lab=tail3}
C {lab_pin.sym} -20 800 0 0 {name=p84 lab=stage2_sig}
C {lab_pin.sym} 20 800 0 0 {name=p85 lab=vss}
T {single-ended conversion} 40 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=M8 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 320 770 0 0 {name=p86 lab=mirror}
C {lab_pin.sym} 320 830 0 0 {name=p87 lab=tail3}
C {lab_pin.sym} 280 800 0 0 {name=p88 lab=stage2_thr}
C {lab_pin.sym} 320 800 0 0 {name=p89 lab=vss}
T {matched to M7} 340 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=M9 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 620 770 0 0 {name=p90 lab=vdd}
C {lab_pin.sym} 620 830 0 0 {name=p91 lab=mirror}
C {lab_pin.sym} 580 800 0 0 {name=p92 lab=mirror}
C {lab_pin.sym} 620 800 0 0 {name=p93 lab=vdd}
T {mirror diode} 640 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=M10 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 920 770 0 0 {name=p94 lab=vdd}
C {lab_pin.sym} 920 830 0 0 {name=p95 lab=swing}
C {lab_pin.sym} 880 800 0 0 {name=p96 lab=mirror}
C {lab_pin.sym} 920 800 0 0 {name=p97 lab=vdd}
T {matched to M9} 940 750 0 0 0.2 0.2 {}
T {OUTPUT BUFFER} -40 940 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MI1N l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 970 0 0 {name=p98 lab=cmp_n}
C {lab_pin.sym} 20 1030 0 0 {name=p99 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=p100 lab=nbias}
C {lab_pin.sym} 20 1000 0 0 {name=p101 lab=vss}
T {5 uA sink, one tail unit} 40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=MI1P l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 320 970 0 0 {name=p102 lab=vdd}
C {lab_pin.sym} 320 1030 0 0 {name=p103 lab=cmp_n}
C {lab_pin.sym} 280 1000 0 0 {name=p104 lab=swing}
C {lab_pin.sym} 320 1000 0 0 {name=p105 lab=vdd}
T {Half of the mirror diode M9 at half its current, so the output trips where swing meets the mirror voltage at every corner. An inverter here tripped 2.3 mV early at ff and 1.08 V.} 340 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MI2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 970 0 0 {name=p106 lab=cmp}
C {lab_pin.sym} 620 1030 0 0 {name=p107 lab=vss}
C {lab_pin.sym} 580 1000 0 0 {name=p108 lab=cmp_n}
C {lab_pin.sym} 620 1000 0 0 {name=p109 lab=vss}
T {drives cmp} 640 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=MI2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 920 970 0 0 {name=p110 lab=vdd}
C {lab_pin.sym} 920 1030 0 0 {name=p111 lab=cmp}
C {lab_pin.sym} 880 1000 0 0 {name=p112 lab=cmp_n}
C {lab_pin.sym} 920 1000 0 0 {name=p113 lab=vdd}
T {MASK LATCH} -40 1140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MG1PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1170 0 0 {name=p114 lab=vdd}
C {lab_pin.sym} 20 1230 0 0 {name=p115 lab=release_stack}
C {lab_pin.sym} -20 1200 0 0 {name=p116 lab=mask}
C {lab_pin.sym} 20 1200 0 0 {name=p117 lab=vdd}
T {release when mask and clear are low} 40 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MG1PB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 1170 0 0 {name=p118 lab=release_stack}
C {lab_pin.sym} 320 1230 0 0 {name=p119 lab=release}
C {lab_pin.sym} 280 1200 0 0 {name=p120 lab=clear}
C {lab_pin.sym} 320 1200 0 0 {name=p121 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MG1NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 1170 0 0 {name=p122 lab=release}
C {lab_pin.sym} 620 1230 0 0 {name=p123 lab=vss}
C {lab_pin.sym} 580 1200 0 0 {name=p124 lab=mask}
C {lab_pin.sym} 620 1200 0 0 {name=p125 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MG1NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 920 1170 0 0 {name=p126 lab=release}
C {lab_pin.sym} 920 1230 0 0 {name=p127 lab=vss}
C {lab_pin.sym} 880 1200 0 0 {name=p128 lab=clear}
C {lab_pin.sym} 920 1200 0 0 {name=p129 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MG2PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 1170 0 0 {name=p130 lab=vdd}
C {lab_pin.sym} 1220 1230 0 0 {name=p131 lab=blocked_stack}
C {lab_pin.sym} 1180 1200 0 0 {name=p132 lab=release}
C {lab_pin.sym} 1220 1200 0 0 {name=p133 lab=vdd}
T {latch} 1240 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MG2PB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1520 1170 0 0 {name=p134 lab=blocked_stack}
C {lab_pin.sym} 1520 1230 0 0 {name=p135 lab=blocked}
C {lab_pin.sym} 1480 1200 0 0 {name=p136 lab=blocked_n}
C {lab_pin.sym} 1520 1200 0 0 {name=p137 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MG2NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 1370 0 0 {name=p138 lab=blocked}
C {lab_pin.sym} 20 1430 0 0 {name=p139 lab=vss}
C {lab_pin.sym} -20 1400 0 0 {name=p140 lab=release}
C {lab_pin.sym} 20 1400 0 0 {name=p141 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1400 0 0 {name=MG2NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 1370 0 0 {name=p142 lab=blocked}
C {lab_pin.sym} 320 1430 0 0 {name=p143 lab=vss}
C {lab_pin.sym} 280 1400 0 0 {name=p144 lab=blocked_n}
C {lab_pin.sym} 320 1400 0 0 {name=p145 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=MG3PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 1370 0 0 {name=p146 lab=vdd}
C {lab_pin.sym} 620 1430 0 0 {name=p147 lab=blocked_n_stack}
C {lab_pin.sym} 580 1400 0 0 {name=p148 lab=mask}
C {lab_pin.sym} 620 1400 0 0 {name=p149 lab=vdd}
T {set by mask} 640 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1400 0 0 {name=MG3PB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 1370 0 0 {name=p150 lab=blocked_n_stack}
C {lab_pin.sym} 920 1430 0 0 {name=p151 lab=blocked_n}
C {lab_pin.sym} 880 1400 0 0 {name=p152 lab=blocked}
C {lab_pin.sym} 920 1400 0 0 {name=p153 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MG3NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 1370 0 0 {name=p154 lab=blocked_n}
C {lab_pin.sym} 1220 1430 0 0 {name=p155 lab=vss}
C {lab_pin.sym} 1180 1400 0 0 {name=p156 lab=mask}
C {lab_pin.sym} 1220 1400 0 0 {name=p157 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1400 0 0 {name=MG3NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1520 1370 0 0 {name=p158 lab=blocked_n}
C {lab_pin.sym} 1520 1430 0 0 {name=p159 lab=vss}
C {lab_pin.sym} 1480 1400 0 0 {name=p160 lab=blocked}
C {lab_pin.sym} 1520 1400 0 0 {name=p161 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MG4PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 1570 0 0 {name=p162 lab=vdd}
C {lab_pin.sym} 20 1630 0 0 {name=p163 lab=hit_stack}
C {lab_pin.sym} -20 1600 0 0 {name=p164 lab=cmp_n}
C {lab_pin.sym} 20 1600 0 0 {name=p165 lab=vdd}
T {hit gate} 40 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1600 0 0 {name=MG4PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 320 1570 0 0 {name=p166 lab=hit_stack}
C {lab_pin.sym} 320 1630 0 0 {name=p167 lab=hit}
C {lab_pin.sym} 280 1600 0 0 {name=p168 lab=blocked}
C {lab_pin.sym} 320 1600 0 0 {name=p169 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=MG4NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 1570 0 0 {name=p170 lab=hit}
C {lab_pin.sym} 620 1630 0 0 {name=p171 lab=vss}
C {lab_pin.sym} 580 1600 0 0 {name=p172 lab=cmp_n}
C {lab_pin.sym} 620 1600 0 0 {name=p173 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=MG4NB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 1570 0 0 {name=p174 lab=hit}
C {lab_pin.sym} 920 1630 0 0 {name=p175 lab=vss}
C {lab_pin.sym} 880 1600 0 0 {name=p176 lab=blocked}
C {lab_pin.sym} 920 1600 0 0 {name=p177 lab=vss}
