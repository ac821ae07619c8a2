v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -120 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=ib}
C {ipin.sym} -400 -80 0 0 {name=p7 lab=rst_shaper}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M9 l=1e-06 w=1.2e-05 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08e-12 ad=2.28e-12 ps=2.536e-05 pd=1.276e-05}
C {lab_pin.sym} 20 -30 0 0 {name=p8 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=p9 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=p10 lab=ib}
C {lab_pin.sym} 20 0 0 0 {name=p11 lab=vdd}
T {Bias input diode. Id 10 uA at tt} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M10 l=1e-06 w=1.2e-05 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08e-12 ad=2.28e-12 ps=2.536e-05 pd=1.276e-05}
C {lab_pin.sym} 420 -30 0 0 {name=p12 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=p13 lab=ib}
C {lab_pin.sym} 420 30 0 0 {name=p14 lab=bn}
C {lab_pin.sym} 420 0 0 0 {name=p15 lab=vdd}
T {Copy of ib into the nmos diode} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M8 l=2e-06 w=1e-05 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05}
C {lab_pin.sym} 820 -30 0 0 {name=p16 lab=bn}
C {lab_pin.sym} 780 0 0 0 {name=p17 lab=bn}
C {lab_pin.sym} 820 30 0 0 {name=p18 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=p19 lab=vss}
T {Nmos bias diode} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5 l=2e-06 w=6e-05 ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.44e-11 ad=1.14e-11 ps=8.288e-05 pd=6.228e-05}
C {lab_pin.sym} 1220 -30 0 0 {name=p20 lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=p21 lab=bn}
C {lab_pin.sym} 1220 30 0 0 {name=p22 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=p23 lab=vss}
T {Tail 69 uA at tt, 37 uA at ss_1v08_m40. Sets the slew into C1} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M1 l=1e-06 w=5.4e-05 ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.296e-11 ad=1.026e-11 ps=7.488e-05 pd=5.628e-05}
C {lab_pin.sym} 1620 -30 0 0 {name=p24 lab=fold_inn}
C {lab_pin.sym} 1580 0 0 0 {name=p25 lab=inn}
C {lab_pin.sym} 1620 30 0 0 {name=p26 lab=tail}
C {lab_pin.sym} 1620 0 0 0 {name=p27 lab=vss}
T {Pair at vbl, 54 um2 each for the gate load on sum and 0.6 mV offset. Id 34 uA, gm/Id 20.7, Vds - Vdsat 0.18 V at tt} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M2 l=1e-06 w=5.4e-05 ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.296e-11 ad=1.026e-11 ps=7.488e-05 pd=5.628e-05}
C {lab_pin.sym} 20 270 0 0 {name=p28 lab=fold_inp}
C {lab_pin.sym} -20 300 0 0 {name=p29 lab=inp}
C {lab_pin.sym} 20 330 0 0 {name=p30 lab=tail}
C {lab_pin.sym} 20 300 0 0 {name=p31 lab=vss}
T {Matched to M1} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M3 l=1e-06 w=7.2e-05 ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.548e-11 ad=1.368e-11 ps=8.916e-05 pd=7.656e-05}
C {lab_pin.sym} 420 270 0 0 {name=p32 lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=p33 lab=ib}
C {lab_pin.sym} 420 330 0 0 {name=p34 lab=fold_inn}
C {lab_pin.sym} 420 300 0 0 {name=p35 lab=vdd}
T {Folding source, 6 times M9, so each branch keeps half the tail when the pair is balanced. Id 61 uA, gm/Id 12, Vds - Vdsat 0.24 V at tt, 0.10 V at ss_1v08_m40} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M4 l=1e-06 w=7.2e-05 ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.548e-11 ad=1.368e-11 ps=8.916e-05 pd=7.656e-05}
C {lab_pin.sym} 820 270 0 0 {name=p36 lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=p37 lab=ib}
C {lab_pin.sym} 820 330 0 0 {name=p38 lab=fold_inp}
C {lab_pin.sym} 820 300 0 0 {name=p39 lab=vdd}
T {Matched to M3} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M14 l=3e-07 w=2.4e-05 ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.36e-12 ad=4.56e-12 ps=3.812e-05 pd=2.552e-05}
C {lab_pin.sym} 1220 270 0 0 {name=p40 lab=fold_inn}
C {lab_pin.sym} 1180 300 0 0 {name=p41 lab=cascode}
C {lab_pin.sym} 1220 330 0 0 {name=p42 lab=mirror}
C {lab_pin.sym} 1220 300 0 0 {name=p43 lab=vdd}
T {Cascode. Its gate is referred to vss, so the folding nodes stay put when vdd moves and M1 injects nothing into sum. Id 27 uA, gm/Id 16 at tt} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=M15 l=3e-07 w=2.4e-05 ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.36e-12 ad=4.56e-12 ps=3.812e-05 pd=2.552e-05}
C {lab_pin.sym} 1620 270 0 0 {name=p44 lab=fold_inp}
C {lab_pin.sym} 1580 300 0 0 {name=p45 lab=cascode}
C {lab_pin.sym} 1620 330 0 0 {name=p46 lab=first}
C {lab_pin.sym} 1620 300 0 0 {name=p47 lab=vdd}
T {Matched to M14} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M16 l=5e-07 w=8e-06 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72e-12 ad=1.52e-12 ps=1.736e-05 pd=8.76e-06}
C {lab_pin.sym} 20 570 0 0 {name=p48 lab=mirror}
C {lab_pin.sym} -20 600 0 0 {name=p49 lab=mirror}
C {lab_pin.sym} 20 630 0 0 {name=p50 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=p51 lab=vss}
T {Mirror diode on the inn side, referred to vss. Id 27 uA, gm/Id 15 at tt} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M17 l=5e-07 w=8e-06 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72e-12 ad=1.52e-12 ps=1.736e-05 pd=8.76e-06}
C {lab_pin.sym} 420 570 0 0 {name=p52 lab=first}
C {lab_pin.sym} 380 600 0 0 {name=p53 lab=mirror}
C {lab_pin.sym} 420 630 0 0 {name=p54 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=p55 lab=vss}
T {Matched to M16. Drives first} 440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M18 l=1e-06 w=1.2e-05 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08e-12 ad=2.28e-12 ps=2.536e-05 pd=1.276e-05}
C {lab_pin.sym} 820 570 0 0 {name=p56 lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=p57 lab=ib}
C {lab_pin.sym} 820 630 0 0 {name=p58 lab=cascode}
C {lab_pin.sym} 820 600 0 0 {name=p59 lab=vdd}
T {Copy of ib for the cascode bias} 840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M19 l=5e-07 w=1.2e-05 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08e-12 ad=2.28e-12 ps=2.536e-05 pd=1.276e-05}
C {lab_pin.sym} 1220 570 0 0 {name=p60 lab=cascode}
C {lab_pin.sym} 1180 600 0 0 {name=p61 lab=cascode}
C {lab_pin.sym} 1220 630 0 0 {name=p62 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=p63 lab=vss}
T {Cascode bias diode at the mirror's current density, so the cascodes keep Vsd near Vsg and the folding sources keep 0.1 V over Vdsat at ss_1v08_m40} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=M6 l=5e-07 w=4e-05 ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8e-12 ad=7.6e-12 ps=5.24e-05 pd=4.38e-05}
C {lab_pin.sym} 1620 570 0 0 {name=p64 lab=out}
C {lab_pin.sym} 1580 600 0 0 {name=p65 lab=first}
C {lab_pin.sym} 1620 630 0 0 {name=p66 lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=p67 lab=vss}
T {Nmos output, 5 times M17 at 5.7 times its current, for zero systematic offset. Id 152 uA, gm/Id 14.2 at tt. Through C1 it ties out to vss at high frequency} 1640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M7 l=1e-06 w=0.00018 ng=30 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.6e-11 ad=3.42e-11 ps=0.000204 pd=0.0001914}
C {lab_pin.sym} 20 870 0 0 {name=p68 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=p69 lab=ib}
C {lab_pin.sym} 20 930 0 0 {name=p70 lab=out}
C {lab_pin.sym} 20 900 0 0 {name=p71 lab=vdd}
T {Output load 15 times M9, 152 uA at tt, 83 uA at ss_1v08_m40. Vds - Vdsat 0.24 V at tt} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=R1 w=5e-07 l=5e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 0 {name=p72 lab=first}
C {lab_pin.sym} 400 930 0 0 {name=p73 lab=zero}
T {Nulling resistor, zero beyond crossover} 440 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 900 0 0 {name=C1 model=cap_cmim w=1.65e-05 l=1.65e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=p74 lab=zero}
C {lab_pin.sym} 800 930 0 0 {name=p75 lab=out}
T {Miller capacitor 0.41 pF. Larger than 0.36 pF to hold the peaking time at 40 ns at ff_1v32_125. Margin 83 to 86 degrees at the four corners} 840 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=C2 model=cap_cmim w=1.55e-05 l=1.55e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=p76 lab=zero}
C {lab_pin.sym} 1200 930 0 0 {name=p77 lab=reset_plate}
T {Reset Miller capacitor 0.36 pF, joined to C1 while S2 and S3 are closed. Reset margin 78 to 87 degrees} 1240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=M11 l=1.3e-07 w=4e-06 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 1620 870 0 0 {name=p78 lab=reset_plate}
C {lab_pin.sym} 1580 900 0 0 {name=p79 lab=reset_gate}
C {lab_pin.sym} 1620 930 0 0 {name=p80 lab=out}
C {lab_pin.sym} 1620 900 0 0 {name=p81 lab=vdd}
T {Switch on the output side, where out rests at 0.8 V and a pmos conducts at ss_1v08_m40} 1640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M12 l=1.3e-07 w=1e-06 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 20 1170 0 0 {name=p82 lab=reset_gate}
C {lab_pin.sym} -20 1200 0 0 {name=p83 lab=rst_shaper}
C {lab_pin.sym} 20 1230 0 0 {name=p84 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=p85 lab=vss}
T {Switch driver} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=M13 l=6e-06 w=5e-07 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 420 1170 0 0 {name=p86 lab=vdd}
C {lab_pin.sym} 380 1200 0 0 {name=p87 lab=rst_shaper}
C {lab_pin.sym} 420 1230 0 0 {name=p88 lab=reset_gate}
C {lab_pin.sym} 420 1200 0 0 {name=p89 lab=vdd}
T {Weak pull-up, so that M11 opens over a few ns while out is driven. A fast edge kicked the output by 20 mV at the release through C2} 440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 1200 0 0 {name=R2 w=5e-07 l=0.001452 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1170 0 0 {name=p90 lab=reset_plate}
C {lab_pin.sym} 800 1230 0 0 {name=p91 lab=inp}
T {Keeper, 3.9 Mohm at tt. Holds reset_plate within 1.5 mV of out while the switch is open, so the first closure dumps no charge on zero} 840 1140 0 0 0.2 0.2 {}
