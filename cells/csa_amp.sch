v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -480 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -460 0 0 {name=p3 lab=in}
C {opin.sym} -400 -440 0 0 {name=p4 lab=out}
C {iopin.sym} -400 -420 0 0 {name=p5 lab=ib}
T {SIGNAL PATH} -400 -380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.42u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=22p ad=19p ps=124.4u pd=103.8u}
C {lab_pin.sym} 20 -30 0 0 {name=p6 lab=drain}
C {lab_pin.sym} 20 30 0 0 {name=p7 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=p8 lab=in}
C {lab_pin.sym} 20 0 0 0 {name=p9 lab=vss}
T {Input device, 0.61 mA, gm/Id 12.8, Vds - Vdsat 0.22 V at tt. 100 um sets its Vgs, and with it the rest level of out, 0.36 V at ff_1v32_125, high enough for the sink pair.} 60 -20 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2 l=0.2u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=41p ad=38p ps=228.2u pd=207.6u}
C {lab_pin.sym} 520 -30 0 0 {name=p10 lab=fold}
C {lab_pin.sym} 520 30 0 0 {name=p11 lab=drain}
C {lab_pin.sym} 480 0 0 0 {name=p12 lab=vcn}
C {lab_pin.sym} 520 0 0 0 {name=p13 lab=vss}
T {Input cascode. The input device alone has gm/gds near 15, which would split its signal current at the folding node.} 560 -20 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M3 l=0.6u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=48.6p ad=45.6p ps=269.7u pd=249.1u}
C {lab_pin.sym} 1020 -30 0 0 {name=p14 lab=vdd}
C {lab_pin.sym} 1020 30 0 0 {name=p15 lab=fold}
C {lab_pin.sym} 980 0 0 0 {name=p16 lab=vbpf}
C {lab_pin.sym} 1020 0 0 0 {name=p17 lab=vdd}
T {Folding source, 75x the diode, 0.69 mA, gm/Id 8.6, Vds - Vdsat 0.12 V at tt. 0.6 um long so that its noise current stays below that of the input device.} 1060 -20 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M4 l=0.4u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18.2p ad=15.2p ps=103.6u pd=83.04u}
C {lab_pin.sym} 1520 -30 0 0 {name=p18 lab=fold}
C {lab_pin.sym} 1520 30 0 0 {name=p19 lab=out}
C {lab_pin.sym} 1480 0 0 0 {name=p20 lab=vcp}
C {lab_pin.sym} 1520 0 0 0 {name=p21 lab=vdd}
T {cascode, gm sets fold pole} 1560 -20 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M5 l=0.4u w=240u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=48.6p ad=45.6p ps=269.7u pd=249.1u}
C {lab_pin.sym} 2020 -30 0 0 {name=p22 lab=out}
C {lab_pin.sym} 2020 30 0 0 {name=p23 lab=sink}
C {lab_pin.sym} 1980 0 0 0 {name=p24 lab=vcs}
C {lab_pin.sym} 2020 0 0 0 {name=p25 lab=vss}
T {Sink cascode, 82 uA, gm/Id 27, Vds - Vdsat 0.11 V at tt. Wide for weak inversion, where the saturation voltage is about 4 kT/q.} 2060 -20 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=M6 l=2u w=648u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=126.7p ad=123.1p ps=693.1u pd=668.5u}
C {lab_pin.sym} 2520 -30 0 0 {name=p26 lab=sink}
C {lab_pin.sym} 2520 30 0 0 {name=p27 lab=vss}
C {lab_pin.sym} 2480 0 0 0 {name=p28 lab=vbnf}
C {lab_pin.sym} 2520 0 0 0 {name=p29 lab=vss}
T {Output sink, 82 uA, gm/Id 25, Vds - Vdsat 37 mV at tt, 41 to 171 uA over the corners. Weak inversion keeps its saturation voltage at 0.16 V at 125 C. It is the only pull-down of out, so its current at ss_1v08_m40 sets how fast the reset loop returns in after the shaper recharges C1.} 2560 -20 0 0 0 0.2 0.2 {}
T {BIAS} -400 420 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=M7 l=0.6u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.088p ad=1.088p ps=7.08u pd=7.08u}
C {lab_pin.sym} 20 470 0 0 {name=p34 lab=vdd}
C {lab_pin.sym} 20 530 0 0 {name=p35 lab=ib}
C {lab_pin.sym} -20 500 0 0 {name=p36 lab=ib}
C {lab_pin.sym} 20 500 0 0 {name=p37 lab=vdd}
T {Receives the 10 uA sink. 3.2 um sets the folding source at 75 times, 0.7 mA at tt, to cut the CSA share of the peaking time} 60 480 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 500 0 0 {name=M8 l=0.6u w=4.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.496p ad=1.496p ps=9.48u pd=9.48u}
C {lab_pin.sym} 520 470 0 0 {name=p38 lab=vdd}
C {lab_pin.sym} 520 530 0 0 {name=p39 lab=vbn}
C {lab_pin.sym} 480 500 0 0 {name=p40 lab=ib}
C {lab_pin.sym} 520 500 0 0 {name=p41 lab=vdd}
T {10 uA to the sink diode} 560 480 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=M9 l=2u w=108u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=22.32p ad=22.32p ps=123.7u pd=123.7u}
C {lab_pin.sym} 1020 470 0 0 {name=p42 lab=vbn}
C {lab_pin.sym} 1020 530 0 0 {name=p43 lab=vss}
C {lab_pin.sym} 980 500 0 0 {name=p44 lab=vbn}
C {lab_pin.sym} 1020 500 0 0 {name=p45 lab=vss}
T {Sink diode, drawn as nine fingers of 12 um like M6. The kit model gives a wide single finger about twice the current per width near threshold, which would halve the mirror.} 1060 480 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=M10 l=2u w=36u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.64p ad=8.64p ps=49.44u pd=49.44u}
C {lab_pin.sym} 1520 470 0 0 {name=p46 lab=vcp}
C {lab_pin.sym} 1520 530 0 0 {name=p47 lab=vss}
C {lab_pin.sym} 1480 500 0 0 {name=p48 lab=vbnf}
C {lab_pin.sym} 1520 500 0 0 {name=p49 lab=vss}
T {5 uA for the cascode bias, three 12 um fingers, from the filtered gate so that a step of the bias current does not reach vcp} 1560 480 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 500 0 0 {name=M11 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 470 0 0 {name=p50 lab=vdd}
C {lab_pin.sym} 2020 530 0 0 {name=p51 lab=vcp}
C {lab_pin.sym} 1980 500 0 0 {name=p52 lab=vcp}
C {lab_pin.sym} 2020 500 0 0 {name=p53 lab=vdd}
T {weak diode, folding source Vds 0.3 V} 2060 480 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=M12 l=0.6u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.748p ad=0.748p ps=5.08u pd=5.08u}
C {lab_pin.sym} 20 720 0 0 {name=p54 lab=vdd}
C {lab_pin.sym} 20 780 0 0 {name=p55 lab=vcn}
C {lab_pin.sym} -20 750 0 0 {name=p56 lab=vbpf}
C {lab_pin.sym} 20 750 0 0 {name=p57 lab=vdd}
T {5 uA for the cascode bias. M12 and M14 take the filtered vbpf, because on ib a supply step moved vcn and vcs at the shaper frequencies.} 60 730 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 750 0 0 {name=M13 l=0.2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 520 720 0 0 {name=p58 lab=vcn}
C {lab_pin.sym} 520 780 0 0 {name=p59 lab=input_replica}
C {lab_pin.sym} 480 750 0 0 {name=p60 lab=vcn}
C {lab_pin.sym} 520 750 0 0 {name=p61 lab=vss}
T {Wide replica of the input cascode, stacked on R4 and M16 so that vcn follows the Vgs of M1. M1 keeps 148 mV above its saturation voltage at ff_1v32_125, and M12 keeps 59 mV at ss_1v08_m40. With M12 in triode, vcn followed the supply and a 20 mV supply step moved out by 4 mV.} 560 730 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 750 0 0 {name=M14 l=0.6u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.748p ad=0.748p ps=5.08u pd=5.08u}
C {lab_pin.sym} 1020 720 0 0 {name=p62 lab=vdd}
C {lab_pin.sym} 1020 780 0 0 {name=p63 lab=vcs}
C {lab_pin.sym} 980 750 0 0 {name=p64 lab=vbpf}
C {lab_pin.sym} 1020 750 0 0 {name=p65 lab=vdd}
T {5 uA for the sink cascode} 1060 730 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 750 0 0 {name=M15 l=0.25u w=1.65u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.561p ad=0.561p ps=3.98u pd=3.98u}
C {lab_pin.sym} 1520 720 0 0 {name=p66 lab=vcs}
C {lab_pin.sym} 1520 780 0 0 {name=p67 lab=vss}
C {lab_pin.sym} 1480 750 0 0 {name=p68 lab=vcs}
C {lab_pin.sym} 1520 750 0 0 {name=p69 lab=vss}
T {Short replica of the sink cascode. Its threshold falls faster with temperature than that of M5, so the sink node sits 23 to 46 mV above the saturation voltage of M6 and M5 keeps at least 20 mV at the hot corners.} 1560 730 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 750 0 0 {name=M16 l=0.42u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 2020 720 0 0 {name=p84 lab=replica_foot}
C {lab_pin.sym} 2020 780 0 0 {name=p85 lab=vss}
C {lab_pin.sym} 1980 750 0 0 {name=p86 lab=replica_foot}
C {lab_pin.sym} 2020 750 0 0 {name=p87 lab=vss}
T {replica of the input device} 2060 730 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 750 0 0 {name=R4 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 720 0 0 {name=p88 lab=input_replica}
C {lab_pin.sym} 2500 780 0 0 {name=p89 lab=replica_foot}
T {20 kohm. Its drop grows with the bias current and lifts vcn more at the hot corners, where M1 needs the room, than at ss_1v08_m40, where M12 does.} 2540 730 0 0 0 0.2 0.2 {}
T {BIAS FILTERS} -400 1000 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1000 0 0 {name=R1 w=0.5e-6 l=234e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=p70 lab=ib}
C {lab_pin.sym} 0 1030 0 0 {name=p71 lab=vbpf}
T {0.64 Mohm, 21 kHz with C3} 40 980 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1000 2 0 {name=C3 model=cap_cmim w=51.6e-6 l=154.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 970 0 0 {name=p72 lab=vdd}
C {lab_pin.sym} 500 1030 0 0 {name=p73 lab=vbpf}
T {12 pF. M3 copies every millivolt between vbpf and vdd into the folding node, and the input referred error returns at the output 26 times larger. M3 gate-drain and the wiring put about 50 fF against C3, so C3 sets the CSA supply rejection. vbpf takes the top plate because the bottom plate carries about 60 fF to the substrate, which on vbpf doubled the shaper's move after a supply step.} 540 980 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 1000 0 0 {name=R2 w=0.5e-6 l=676e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 970 0 0 {name=p74 lab=vbn}
C {lab_pin.sym} 1000 1030 0 0 {name=p75 lab=vbnf}
T {2 Mohm, under 20 kHz with C4} 1040 980 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1000 0 0 {name=C4 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=p76 lab=vbnf}
C {lab_pin.sym} 1500 1030 0 0 {name=p77 lab=vss}
T {4 pF} 1540 980 0 0 0 0.2 0.2 {}
T {CASCODE GATE DECOUPLING} -400 1250 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1250 2 0 {name=C5 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1220 0 0 {name=p78 lab=vdd}
C {lab_pin.sym} 0 1280 0 0 {name=p79 lab=vcp}
T {4 pF. With 1 pF the cascode gates follow the signal and the loop loses a tenth of its bandwidth. vcp takes the top plate, as in C3.} 40 1230 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1250 0 0 {name=C6 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 1220 0 0 {name=p80 lab=vcn}
C {lab_pin.sym} 500 1280 0 0 {name=p81 lab=vss}
T {4 pF} 540 1230 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1250 0 0 {name=C7 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1220 0 0 {name=p82 lab=vcs}
C {lab_pin.sym} 1000 1280 0 0 {name=p83 lab=vss}
T {4 pF} 1040 1230 0 0 0 0.2 0.2 {}
