v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -480 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -460 0 0 {name=p3 lab=in}
C {iopin.sym} -400 -440 0 0 {name=p4 lab=out}
C {ipin.sym} -400 -420 0 0 {name=p5 lab=rst_amp}
T {FEEDBACK} -400 -380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=p6 lab=out}
C {lab_pin.sym} 0 30 0 0 {name=p7 lab=in}
T {Cf 400 fF} 40 -20 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 0 0 0 {name=R1 w=0.5e-6 l=726e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=p8 lab=out}
C {lab_pin.sym} 500 30 0 0 {name=p9 lab=rf1}
T {Rf half, 4.7 Mohm in all} 540 -20 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 0 0 0 {name=R2 w=0.5e-6 l=726e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=p10 lab=rf1}
C {lab_pin.sym} 1000 30 0 0 {name=p11 lab=in}
T {Rf half, 4.7 Mohm in all} 1040 -20 0 0 0 0.2 0.2 {}
T {RESET SWITCH} -400 120 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 20 220 0 0 {name=p12 lab=in}
C {lab_pin.sym} 20 280 0 0 {name=p13 lab=sw}
C {lab_pin.sym} -20 250 0 0 {name=p14 lab=gate}
C {lab_pin.sym} 20 250 0 0 {name=p15 lab=vss}
T {S1, bootstrapped} 60 230 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 250 0 0 {name=R3 w=1.25e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 220 0 0 {name=p16 lab=sw}
C {lab_pin.sym} 500 280 0 0 {name=p17 lab=out}
T {Series rppd of 0.4 square, 0.5 um long for the minimum rppd length. More resistance slows the reset loop, which must bring in back within 0.1 mV.} 540 230 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=M2 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.952p ad=0.952p ps=6.28u pd=6.28u}
C {lab_pin.sym} 1020 220 0 0 {name=p18 lab=in}
C {lab_pin.sym} 1020 280 0 0 {name=p19 lab=in}
C {lab_pin.sym} 980 250 0 0 {name=p20 lab=rst_b}
C {lab_pin.sym} 1020 250 0 0 {name=p21 lab=vss}
T {In-side dummy, opposite phase. 2.8 um nulls the net release charge together with the out-side dummy.} 1060 230 0 0 0 0.2 0.2 {}
T {BOOTSTRAP} -400 370 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=C2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=p22 lab=top}
C {lab_pin.sym} 0 530 0 0 {name=p23 lab=bottom}
T {boost capacitor, 150 fF} 40 480 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 500 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 520 470 0 0 {name=p24 lab=vdd}
C {lab_pin.sym} 520 530 0 0 {name=p25 lab=top}
C {lab_pin.sym} 480 500 0 0 {name=p26 lab=gate}
C {lab_pin.sym} 520 500 0 0 {name=p27 lab=top}
T {charges the top plate} 560 480 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1020 470 0 0 {name=p28 lab=top}
C {lab_pin.sym} 1020 530 0 0 {name=p29 lab=gate}
C {lab_pin.sym} 980 500 0 0 {name=p30 lab=hold}
C {lab_pin.sym} 1020 500 0 0 {name=p31 lab=top}
T {top plate to the gate} 1060 480 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1520 470 0 0 {name=p32 lab=bottom}
C {lab_pin.sym} 1520 530 0 0 {name=p33 lab=vss}
C {lab_pin.sym} 1480 500 0 0 {name=p34 lab=rst_late}
C {lab_pin.sym} 1520 500 0 0 {name=p35 lab=vss}
T {Discharges the bottom plate one gate delay after the pull-down, once S1 and M6 are off, so that no charge is drawn from in through them.} 1560 480 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 720 0 0 {name=p36 lab=sw}
C {lab_pin.sym} 20 780 0 0 {name=p37 lab=bottom}
C {lab_pin.sym} -20 750 0 0 {name=p38 lab=gate}
C {lab_pin.sym} 20 750 0 0 {name=p39 lab=vss}
T {bottom plate to the switch} 60 730 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 750 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 520 720 0 0 {name=p40 lab=vdd}
C {lab_pin.sym} 520 780 0 0 {name=p41 lab=hold}
C {lab_pin.sym} 480 750 0 0 {name=p42 lab=rst_buf}
C {lab_pin.sym} 520 750 0 0 {name=p43 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 750 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1020 720 0 0 {name=p44 lab=hold}
C {lab_pin.sym} 1020 780 0 0 {name=p45 lab=bottom}
C {lab_pin.sym} 980 750 0 0 {name=p46 lab=rst_buf}
C {lab_pin.sym} 1020 750 0 0 {name=p47 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 750 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1520 720 0 0 {name=p48 lab=gate}
C {lab_pin.sym} 1520 780 0 0 {name=p49 lab=pull}
C {lab_pin.sym} 1480 750 0 0 {name=p50 lab=vdd}
C {lab_pin.sym} 1520 750 0 0 {name=p51 lab=vss}
T {cascode, the gate rises above vdd} 1560 730 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 750 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2020 720 0 0 {name=p52 lab=pull}
C {lab_pin.sym} 2020 780 0 0 {name=p53 lab=vss}
C {lab_pin.sym} 1980 750 0 0 {name=p54 lab=rst_b}
C {lab_pin.sym} 2020 750 0 0 {name=p55 lab=vss}
T {gate pull-down} 2060 730 0 0 0 0.2 0.2 {}
T {DRIVER} -400 870 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 970 0 0 {name=p56 lab=vdd}
C {lab_pin.sym} 20 1030 0 0 {name=p57 lab=rst_b}
C {lab_pin.sym} -20 1000 0 0 {name=p58 lab=rst_amp}
C {lab_pin.sym} 20 1000 0 0 {name=p59 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 520 970 0 0 {name=p60 lab=rst_b}
C {lab_pin.sym} 520 1030 0 0 {name=p61 lab=vss}
C {lab_pin.sym} 480 1000 0 0 {name=p62 lab=rst_amp}
C {lab_pin.sym} 520 1000 0 0 {name=p63 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1020 970 0 0 {name=p64 lab=vdd}
C {lab_pin.sym} 1020 1030 0 0 {name=p65 lab=rst_buf}
C {lab_pin.sym} 980 1000 0 0 {name=p66 lab=rst_b}
C {lab_pin.sym} 1020 1000 0 0 {name=p67 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1520 970 0 0 {name=p68 lab=rst_buf}
C {lab_pin.sym} 1520 1030 0 0 {name=p69 lab=vss}
C {lab_pin.sym} 1480 1000 0 0 {name=p70 lab=rst_b}
C {lab_pin.sym} 1520 1000 0 0 {name=p71 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2020 970 0 0 {name=p72 lab=vdd}
C {lab_pin.sym} 2020 1030 0 0 {name=p73 lab=rst_late}
C {lab_pin.sym} 1980 1000 0 0 {name=p74 lab=rst_buf}
C {lab_pin.sym} 2020 1000 0 0 {name=p75 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1220 0 0 {name=p76 lab=rst_late}
C {lab_pin.sym} 20 1280 0 0 {name=p77 lab=vss}
C {lab_pin.sym} -20 1250 0 0 {name=p78 lab=rst_buf}
C {lab_pin.sym} 20 1250 0 0 {name=p79 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1250 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1020 1220 0 0 {name=p80 lab=rf1}
C {lab_pin.sym} 1020 1280 0 0 {name=p81 lab=sw}
C {lab_pin.sym} 980 1250 0 0 {name=p82 lab=gate}
C {lab_pin.sym} 1020 1250 0 0 {name=p83 lab=vss}
T {Clears the Rf midpoint during reset. The capacitance along Rf otherwise holds charge from a large event and returns it to in over about 100 ns.} 1060 1230 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1250 0 0 {name=M17 l=0.13u w=4.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.428p ad=1.428p ps=9.08u pd=9.08u}
C {lab_pin.sym} 520 1220 0 0 {name=p84 lab=sw}
C {lab_pin.sym} 520 1280 0 0 {name=p85 lab=sw}
C {lab_pin.sym} 480 1250 0 0 {name=p86 lab=rst_late}
C {lab_pin.sym} 520 1250 0 0 {name=p87 lab=vss}
T {Out-side dummy, driven after S1 is off. It takes back the charge that S1 leaves at out, which the loop removes only slowly while C1 hangs on out.} 560 1230 0 0 0 0.2 0.2 {}
