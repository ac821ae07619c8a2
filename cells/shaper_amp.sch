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
C {ipin.sym} -400 -80 0 0 {name=p51 lab=rst_shaper}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M9 l=1e-06 w=1.2e-05 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08e-12 ad=2.28e-12 ps=2.536e-05 pd=1.276e-05}
C {lab_pin.sym} 20 -30 0 0 {name=p7 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=p8 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=p9 lab=ib}
C {lab_pin.sym} 20 0 0 0 {name=p10 lab=vdd}
T {bias input diode} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M10 l=1e-06 w=1.2e-05 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08e-12 ad=2.28e-12 ps=2.536e-05 pd=1.276e-05}
C {lab_pin.sym} 420 -30 0 0 {name=p11 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=p12 lab=ib}
C {lab_pin.sym} 420 30 0 0 {name=p13 lab=bn}
C {lab_pin.sym} 420 0 0 0 {name=p14 lab=vdd}
T {bias copy to nmos} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M8 l=2e-06 w=1e-05 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05}
C {lab_pin.sym} 820 -30 0 0 {name=p15 lab=bn}
C {lab_pin.sym} 780 0 0 0 {name=p16 lab=bn}
C {lab_pin.sym} 820 30 0 0 {name=p17 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=p18 lab=vss}
T {nmos bias diode} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5 l=2e-06 w=6e-05 ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.44e-11 ad=1.14e-11 ps=8.288e-05 pd=6.228e-05}
C {lab_pin.sym} 1220 -30 0 0 {name=p19 lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=p20 lab=bn}
C {lab_pin.sym} 1220 30 0 0 {name=p21 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=p22 lab=vss}
T {Tail 60 uA, 1.5 times the first cut for the Miller slope} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M1 l=1e-06 w=5.4e-05 ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.296e-11 ad=1.026e-11 ps=7.488e-05 pd=5.628e-05}
C {lab_pin.sym} 1620 -30 0 0 {name=p23 lab=first}
C {lab_pin.sym} 1580 0 0 0 {name=p24 lab=inn}
C {lab_pin.sym} 1620 30 0 0 {name=p25 lab=tail}
C {lab_pin.sym} 1620 0 0 0 {name=p26 lab=vss}
T {54 um2 each: a third less gate load on sum than the first cut, for the feedback factor, and an offset of 0.6 mV. Vgs leaves the pair saturated at ss_1v08_125} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M2 l=1e-06 w=5.4e-05 ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.296e-11 ad=1.026e-11 ps=7.488e-05 pd=5.628e-05}
C {lab_pin.sym} 2020 -30 0 0 {name=p27 lab=second}
C {lab_pin.sym} 1980 0 0 0 {name=p28 lab=inp}
C {lab_pin.sym} 2020 30 0 0 {name=p29 lab=tail}
C {lab_pin.sym} 2020 0 0 0 {name=p30 lab=vss}
T {matched to M1} 2060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M3 l=7.5e-07 w=4.8e-05 ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.152e-11 ad=9.12e-12 ps=6.688e-05 pd=5.028e-05}
C {lab_pin.sym} 20 270 0 0 {name=p31 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=p32 lab=first}
C {lab_pin.sym} 20 330 0 0 {name=p33 lab=first}
C {lab_pin.sym} 20 300 0 0 {name=p34 lab=vdd}
T {W/L of 64, so that Vsg stays low and the pair keeps Vds at 1.08 V. 36 um2, because the loads reach the offset at nearly the pair's gm} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M4 l=7.5e-07 w=4.8e-05 ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.152e-11 ad=9.12e-12 ps=6.688e-05 pd=5.028e-05}
C {lab_pin.sym} 420 270 0 0 {name=p35 lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=p36 lab=first}
C {lab_pin.sym} 420 330 0 0 {name=p37 lab=second}
C {lab_pin.sym} 420 300 0 0 {name=p38 lab=vdd}
T {mirror load} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M6 l=5e-07 w=0.00014 ng=14 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.96e-11 ad=2.66e-11 ps=0.0001659 pd=0.0001453}
C {lab_pin.sym} 820 270 0 0 {name=p39 lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=p40 lab=second}
C {lab_pin.sym} 820 330 0 0 {name=p41 lab=out}
C {lab_pin.sym} 820 300 0 0 {name=p42 lab=vdd}
T {4.4 times the load W/L at 4.4 times its current, for zero systematic offset} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M7 l=2e-06 w=0.00012 ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.58e-11 ad=2.28e-11 ps=0.0001452 pd=0.0001246}
C {lab_pin.sym} 1220 270 0 0 {name=p43 lab=out}
C {lab_pin.sym} 1180 300 0 0 {name=p44 lab=bn}
C {lab_pin.sym} 1220 330 0 0 {name=p45 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=p46 lab=vss}
T {output sink 150 uA} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 300 0 0 {name=R1 w=5e-07 l=5e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 270 0 0 {name=p47 lab=second}
C {lab_pin.sym} 1600 330 0 0 {name=p48 lab=zero}
T {nulling resistor} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 300 0 0 {name=C1 model=cap_cmim w=1.55e-05 l=1.55e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=p49 lab=zero}
C {lab_pin.sym} 2000 330 0 0 {name=p50 lab=out}
T {Miller capacitor 0.36 pF, cut for the peaking time. Margin 57 to 68 degrees open and, with C2 switched in, 54 to 71 degrees in reset at the four corners (50.7 at ss with bcs passives, -40 C)} 2040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C2 model=cap_cmim w=1.55e-05 l=1.55e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=p52 lab=zero}
C {lab_pin.sym} 0 630 0 0 {name=p53 lab=reset_plate}
T {Reset Miller capacitor 0.36 pF, joined to C1 while S2 and S3 are closed. It shares the nulling resistor, because a plate on second puts the zero in the right half plane. It gives 48 degrees at ff_1v32_125. 0.51 pF slowed the slewing op-amp at ss_1v08_m40 so that S1 needed 7 cycles after 100 fC instead of 6} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M11 l=1.3e-07 w=4e-06 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 420 570 0 0 {name=p54 lab=reset_plate}
C {lab_pin.sym} 380 600 0 0 {name=p55 lab=reset_gate}
C {lab_pin.sym} 420 630 0 0 {name=p56 lab=out}
C {lab_pin.sym} 420 600 0 0 {name=p57 lab=vdd}
T {Switch on the output side, where out rests at 0.8 V and a PMOS conducts at ss_1v08_m40. 4 um, because a wider switch gains under 2 degrees at ff_1v32_125} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M12 l=1.3e-07 w=1e-06 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 820 570 0 0 {name=p58 lab=reset_gate}
C {lab_pin.sym} 780 600 0 0 {name=p59 lab=rst_shaper}
C {lab_pin.sym} 820 630 0 0 {name=p60 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=p61 lab=vss}
T {switch driver} 860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M13 l=6e-06 w=5e-07 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 1220 570 0 0 {name=p62 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=p63 lab=rst_shaper}
C {lab_pin.sym} 1220 630 0 0 {name=p64 lab=reset_gate}
C {lab_pin.sym} 1220 600 0 0 {name=p65 lab=vdd}
T {Weak pull-up, so that M11 opens over a few ns while out is driven. A fast edge kicked the output by 20 mV at the release through C2} 1260 540 0 0 0.2 0.2 {}
