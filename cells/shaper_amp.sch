v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 400 -700 400 -630 {}
N 360 -600 400 -600 {}
N 360 -700 360 -600 {}
N 1300 -700 1300 -630 {}
N 1300 -600 1340 -600 {}
N 1340 -700 1340 -600 {}
N 440 -600 850 -600 {}
N 850 -600 1260 -600 {}
N 740 -500 740 -330 {}
N 400 -500 600 -500 {}
N 600 -500 740 -500 {}
N 960 -500 960 -330 {}
N 960 -500 1100 -500 {}
N 1100 -500 1300 -500 {}
N 740 -300 800 -300 {}
N 900 -300 960 -300 {}
N -100 -300 700 -300 {}
N -100 -210 1040 -210 {}
N 1040 -300 1040 -210 {}
N 1000 -300 1040 -300 {}
N 740 -270 740 -240 {}
N 740 -240 850 -240 {}
N 850 -240 960 -240 {}
N 960 -270 960 -240 {}
N 850 -240 850 -190 {}
N 850 -160 910 -160 {}
N 850 -130 850 0 {}
N 400 -570 400 -500 {}
N 400 -500 400 -430 {}
N 1300 -570 1300 -500 {}
N 1300 -500 1300 -430 {}
N 320 -400 400 -400 {}
N 1300 -400 1380 -400 {}
N 400 -370 400 -250 {}
N 400 -250 400 -160 {}
N 400 -160 400 -130 {}
N 1300 -370 1300 -250 {}
N 1300 -250 1300 -130 {}
N 400 -160 460 -160 {}
N 460 -160 460 -100 {}
N 440 -100 460 -100 {}
N 460 -100 1260 -100 {}
N 400 -70 400 0 {}
N 360 -100 400 -100 {}
N 360 -100 360 0 {}
N 1300 -70 1300 0 {}
N 1300 -100 1340 -100 {}
N 1340 -100 1340 0 {}
N 1300 -250 1560 -250 {}
N 1560 -290 1560 -250 {}
N 1560 -390 1560 -370 {}
N 1560 -370 1560 -350 {}
N 1800 -700 1800 -630 {}
N 1800 -600 1840 -600 {}
N 1840 -700 1840 -600 {}
N 1560 -250 1760 -250 {}
N 1800 -570 1800 -450 {}
N 1800 -450 1800 -280 {}
N 1560 -450 1800 -450 {}
N 1800 -450 2300 -450 {}
N 1800 -220 1800 0 {}
N 1800 -250 1840 -250 {}
N 1840 -250 1840 0 {}
N -100 -700 360 -700 {}
N 360 -700 400 -700 {}
N 400 -700 1300 -700 {}
N 1300 -700 1340 -700 {}
N 1340 -700 1800 -700 {}
N 1800 -700 1840 -700 {}
N -100 0 360 0 {}
N 360 0 400 0 {}
N 400 0 850 0 {}
N 850 0 1300 0 {}
N 1300 0 1340 0 {}
N 1340 0 1800 0 {}
N 1800 0 1840 0 {}
N 140 200 140 270 {}
N 140 300 180 300 {}
N 180 200 180 300 {}
N 140 330 140 370 {}
N -100 370 60 370 {}
N 60 370 140 370 {}
N 60 300 60 370 {}
N 60 300 100 300 {}
N 520 200 520 270 {}
N 520 300 560 300 {}
N 560 200 560 300 {}
N 520 470 520 520 {}
N 520 440 560 440 {}
N 560 440 560 520 {}
N 520 330 520 370 {}
N 520 370 520 410 {}
N 460 370 520 370 {}
N 460 370 460 440 {}
N 460 440 480 440 {}
N 1020 200 1020 270 {}
N 1020 300 1060 300 {}
N 1060 200 1060 300 {}
N 1020 470 1020 520 {}
N 1020 440 1060 440 {}
N 1060 440 1060 520 {}
N 1020 330 1020 370 {}
N 1020 370 1020 410 {}
N 960 370 1020 370 {}
N 960 370 960 440 {}
N 960 440 980 440 {}
N -100 200 140 200 {}
N 140 200 180 200 {}
N 180 200 520 200 {}
N 520 200 560 200 {}
N 560 200 1020 200 {}
N 1020 200 1060 200 {}
N 1060 200 1100 200 {}
N -100 520 520 520 {}
N 520 520 560 520 {}
N 560 520 1020 520 {}
N 1020 520 1060 520 {}
N 1060 520 1100 520 {}
N 1640 200 1640 270 {}
N 1640 300 1680 300 {}
N 1680 200 1680 300 {}
N 1640 470 1640 520 {}
N 1640 440 1680 440 {}
N 1680 440 1680 520 {}
N 1640 330 1640 370 {}
N 1640 370 1640 410 {}
N 1500 370 1580 370 {}
N 1580 300 1600 300 {}
N 1580 300 1580 370 {}
N 1580 370 1580 440 {}
N 1580 440 1600 440 {}
N 1640 370 1700 370 {}
N 1600 200 1640 200 {}
N 1640 200 1680 200 {}
N 1600 520 1640 520 {}
N 1640 520 1680 520 {}
N 2050 230 2050 250 {}
N 2050 310 2050 330 {}
N 2070 410 2070 430 {}
N 2070 490 2070 510 {}
N 2070 460 2150 460 {}
N 2050 610 2050 630 {}
N 2050 690 2050 710 {}
C {iopin.sym} -100 -700 0 1 {name=p1 lab=vdd}
C {iopin.sym} -100 0 0 1 {name=p2 lab=vss}
C {ipin.sym} -100 -210 0 0 {name=p3 lab=inp}
C {ipin.sym} -100 -300 0 0 {name=p4 lab=inn}
C {opin.sym} 2300 -450 0 0 {name=p5 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -600 0 1 {name=M3 l=1e-06 w=7.2e-05 ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.548e-11 ad=1.368e-11 ps=8.916e-05 pd=7.656e-05}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -600 0 0 {name=M4 l=1e-06 w=7.2e-05 ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.548e-11 ad=1.368e-11 ps=8.916e-05 pd=7.656e-05}
C {lab_pin.sym} 850 -600 0 1 {name=p6 lab=ib}
T {Folding source, 6 times M9, so each branch keeps
half the tail when the pair is balanced. Id 61 uA,
gm/Id 12, Vds - Vdsat 0.24 V at tt, 0.10 V at
ss_1v08_m40} 110 -670 0 0 0.2 0.2 {}
T {Matched to M3} 1360 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -300 0 0 {name=M1 l=1e-06 w=5.4e-05 ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.296e-11 ad=1.026e-11 ps=7.488e-05 pd=5.628e-05}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -300 0 1 {name=M2 l=1e-06 w=5.4e-05 ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.296e-11 ad=1.026e-11 ps=7.488e-05 pd=5.628e-05}
C {lab_wire.sym} 600 -500 0 0 {name=p7 sig_type=std_logic lab=fold_inn}
C {lab_wire.sym} 1100 -500 0 0 {name=p8 sig_type=std_logic lab=fold_inp}
C {lab_pin.sym} 800 -300 0 1 {name=p9 lab=vss}
C {lab_pin.sym} 900 -300 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 830 -160 0 0 {name=M5 l=2e-06 w=6e-05 ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.44e-11 ad=1.14e-11 ps=8.288e-05 pd=6.228e-05}
C {lab_wire.sym} 850 -240 0 0 {name=p11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 810 -160 0 0 {name=p12 lab=bn}
C {lab_pin.sym} 910 -160 0 1 {name=p13 lab=vss}
T {Pair at vbl, 54 um2 each for the gate load
on sum and 0.6 mV offset. Id 34 uA, gm/Id
20.7, Vds - Vdsat 0.18 V at tt} 470 -480 0 0 0.2 0.2 {}
T {Matched to M1} 1060 -340 0 0 0.2 0.2 {}
T {Tail 69 uA at tt, 37 uA at ss_1v08_m40.
Sets the slew into C1} 480 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -400 0 1 {name=M14 l=3e-07 w=2.4e-05 ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.36e-12 ad=4.56e-12 ps=3.812e-05 pd=2.552e-05}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -400 0 0 {name=M15 l=3e-07 w=2.4e-05 ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.36e-12 ad=4.56e-12 ps=3.812e-05 pd=2.552e-05}
C {lab_pin.sym} 440 -400 0 1 {name=p14 lab=cascode}
C {lab_pin.sym} 1260 -400 0 0 {name=p15 lab=cascode}
C {lab_pin.sym} 320 -400 0 0 {name=p16 lab=vdd}
C {lab_pin.sym} 1380 -400 0 1 {name=p17 lab=vdd}
T {Cascode. Its gate is referred to vss, so the
folding nodes stay put when vdd moves and M1
injects nothing into sum. Id 27 uA, gm/Id 16 at tt} 110 -470 0 0 0.2 0.2 {}
T {Matched to M14} 1360 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -100 0 1 {name=M16 l=1.6e-06 w=2.2e-05 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.48e-12 ad=4.18e-12 ps=4.536e-05 pd=2.276e-05}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -100 0 0 {name=M17 l=1.6e-06 w=2.2e-05 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.48e-12 ad=4.18e-12 ps=4.536e-05 pd=2.276e-05}
C {lab_wire.sym} 400 -250 0 0 {name=p18 sig_type=std_logic lab=mirror}
C {lab_wire.sym} 1300 -250 0 0 {name=p19 sig_type=std_logic lab=first}
T {Mirror diode on the inn side, referred to vss.
Id 27 uA at tt. 35 um2, because the mirror's
mismatch reaches the input nearly whole: at
8/0.5 it set 1.5 of the 1.7 mV offset sigma.
W/L 13.75 gives the Vgs of M6 at its current,
so the output stage adds no systematic offset} 110 -215 0 0 0.2 0.2 {}
T {Matched to M16. Drives first} 1360 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 -320 2 1 {name=R1 w=5e-07 l=5e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1560 -420 2 1 {name=C1 model=cap_cmim w=1.65e-05 l=1.65e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -370 0 0 {name=p20 lab=zero}
T {Nulling resistor, zero
beyond crossover} 1590 -235 0 0 0.2 0.2 {}
T {Miller capacitor 0.41 pF.
Larger than 0.36 pF to hold
the peaking time at 40 ns at
ff_1v32_125. Margin 55 to 60
degrees at the four corners} 1590 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -600 0 0 {name=M7 l=1e-06 w=0.00018 ng=30 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.6e-11 ad=3.42e-11 ps=0.000204 pd=0.0001914}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -250 0 0 {name=M6 l=5e-07 w=4e-05 ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8e-12 ad=7.6e-12 ps=5.24e-05 pd=4.38e-05}
C {lab_pin.sym} 1760 -600 0 0 {name=p21 lab=ib}
T {Output load 15 times M9, 152 uA at tt, 83 uA
at ss_1v08_m40. Vds - Vdsat 0.24 V at tt} 1880 -640 0 0 0.2 0.2 {}
T {Nmos output. Id 152 uA, gm/Id 14.2 at tt.
5.8 times the mirror's W/L at 5.6 times its
current. At 1.8 um long it took the loop
to 36 degrees at ff_1v32_125. Through C1 it
ties out to vss at high frequency} 1880 -300 0 0 0.2 0.2 {}
T {BIAS} -100 120 0 0 0.4 0.4 {}
C {iopin.sym} -100 370 0 1 {name=p22 lab=ib}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 300 0 0 {name=M9 l=1e-06 w=1.2e-05 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08e-12 ad=2.28e-12 ps=2.536e-05 pd=1.276e-05}
T {Bias input diode. Id 10
uA at tt} 230 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=M10 l=1e-06 w=1.2e-05 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08e-12 ad=2.28e-12 ps=2.536e-05 pd=1.276e-05}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 440 0 0 {name=M8 l=2e-06 w=1e-05 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05}
C {lab_pin.sym} 480 300 0 0 {name=p23 lab=ib}
C {lab_pin.sym} 460 370 0 0 {name=p24 lab=bn}
T {Copy of ib into the nmos diode} 610 290 0 0 0.2 0.2 {}
T {Nmos bias diode} 610 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=M18 l=1e-06 w=1.2e-05 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08e-12 ad=2.28e-12 ps=2.536e-05 pd=1.276e-05}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 440 0 0 {name=M19 l=5e-07 w=1.2e-05 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08e-12 ad=2.28e-12 ps=2.536e-05 pd=1.276e-05}
C {lab_pin.sym} 980 300 0 0 {name=p25 lab=ib}
C {lab_pin.sym} 960 370 0 0 {name=p26 lab=cascode}
T {Copy of ib for the cascode
bias} 1110 290 0 0 0.2 0.2 {}
T {Cascode bias diode at the mirror's
current density, so the cascodes
keep Vsd near Vsg and the folding
sources keep 0.1 V over Vdsat at
ss_1v08_m40} 1110 410 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 200 0 0 {name=p27 lab=vdd}
C {lab_pin.sym} -100 520 0 0 {name=p28 lab=vss}
T {RESET} 1500 120 0 0 0.4 0.4 {}
C {ipin.sym} 1500 370 0 0 {name=p29 lab=rst_shaper}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 300 0 0 {name=M13 l=6e-06 w=5e-07 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 440 0 0 {name=M12 l=1.3e-07 w=1e-06 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 1700 370 0 1 {name=p30 lab=reset_gate}
T {Weak pull-up, so that M11 opens over
a few ns while out is driven. A fast
edge kicked the output by 20 mV at
the release through C2} 1730 260 0 0 0.2 0.2 {}
T {Switch driver} 1730 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 200 0 0 {name=p31 lab=vdd}
C {lab_pin.sym} 1600 520 0 0 {name=p32 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2050 280 0 0 {name=C2 model=cap_cmim w=1.55e-05 l=1.55e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 2050 230 0 1 {name=p33 lab=zero}
C {lab_pin.sym} 2050 330 0 1 {name=p34 lab=reset_plate}
T {Reset Miller capacitor 0.36 pF,
joined to C1 while S2 and S3 are
closed. Reset margin 48 to 61
degrees} 2190 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 460 0 0 {name=M11 l=1.3e-07 w=4e-06 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 2070 410 0 1 {name=p35 lab=reset_plate}
C {lab_pin.sym} 2070 510 0 1 {name=p36 lab=out}
C {lab_pin.sym} 2030 460 0 0 {name=p37 lab=reset_gate}
C {lab_pin.sym} 2150 460 0 1 {name=p38 lab=vdd}
T {Switch on the output side, where
out rests at 0.8 V and a pmos
conducts at ss_1v08_m40} 2190 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2050 660 0 0 {name=R2 w=5e-07 l=0.001452 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2050 610 0 1 {name=p39 lab=reset_plate}
C {lab_pin.sym} 2050 710 0 1 {name=p40 lab=inp}
T {Keeper, 3.9 Mohm at tt. Holds
reset_plate within 1.5 mV of out
while the switch is open, so the
first closure dumps no charge on
zero} 2190 570 0 0 0.2 0.2 {}
