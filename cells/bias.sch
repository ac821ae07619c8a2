v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=ib_csa}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=ib_shaper}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=ib_lower}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=ib_upper}
T {BETA MULTIPLIER} -40 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=2.12p ps=13.06u pd=13.06u}
C {lab_pin.sym} 20 -30 0 0 {name=p7 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=p8 lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=p9 lab=pbias}
C {lab_pin.sym} 20 0 0 0 {name=p10 lab=vdd}
T {21 uA each branch at tt} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP2 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=2.12p ps=13.06u pd=13.06u}
C {lab_pin.sym} 320 -30 0 0 {name=p11 lab=vdd}
C {lab_pin.sym} 320 30 0 0 {name=p12 lab=pbias}
C {lab_pin.sym} 280 0 0 0 {name=p13 lab=pbias}
C {lab_pin.sym} 320 0 0 0 {name=p14 lab=vdd}
T {matched to MP1} 340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 620 -30 0 0 {name=p15 lab=nbias}
C {lab_pin.sym} 620 30 0 0 {name=p16 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=p17 lab=nbias}
C {lab_pin.sym} 620 0 0 0 {name=p18 lab=vss}
T {reference diode} 640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN2 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.64p ad=3.64p ps=21.82u pd=21.82u}
C {lab_pin.sym} 920 -30 0 0 {name=p19 lab=pbias}
C {lab_pin.sym} 920 30 0 0 {name=p20 lab=degen}
C {lab_pin.sym} 880 0 0 0 {name=p21 lab=nbias}
C {lab_pin.sym} 920 0 0 0 {name=p22 lab=vss}
T {four times MN1} 940 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R1 w=2e-6 l=44e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=p23 lab=degen}
C {lab_pin.sym} 1200 30 0 0 {name=p24 lab=vss}
T {sets 20 uA, rppd for a small temperature drift} 1230 -50 0 0 0.2 0.2 {}
T {START-UP} -40 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MS1 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 170 0 0 {name=p25 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=p26 lab=kick}
C {lab_pin.sym} -20 200 0 0 {name=p27 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=p28 lab=vdd}
T {weak pull-up, 1.1 uA at tt} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MS2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 170 0 0 {name=p29 lab=kick}
C {lab_pin.sym} 320 230 0 0 {name=p30 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=p31 lab=nbias}
C {lab_pin.sym} 320 200 0 0 {name=p32 lab=vss}
T {turns the kick off once nbias rises} 340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MS3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 170 0 0 {name=p33 lab=pbias}
C {lab_pin.sym} 620 230 0 0 {name=p34 lab=nbias}
C {lab_pin.sym} 580 200 0 0 {name=p35 lab=kick}
C {lab_pin.sym} 620 200 0 0 {name=p36 lab=vss}
T {pulls pbias into nbias at power-up} 640 150 0 0 0.2 0.2 {}
T {OUTPUTS} -40 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MO1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 370 0 0 {name=p37 lab=ib_csa}
C {lab_pin.sym} 20 430 0 0 {name=p38 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=p39 lab=nbias}
C {lab_pin.sym} 20 400 0 0 {name=p40 lab=vss}
T {10 uA sink, half of MN1} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MO2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 320 370 0 0 {name=p41 lab=ib_shaper}
C {lab_pin.sym} 320 430 0 0 {name=p42 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=p43 lab=nbias}
C {lab_pin.sym} 320 400 0 0 {name=p44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MO3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 370 0 0 {name=p45 lab=ib_lower}
C {lab_pin.sym} 620 430 0 0 {name=p46 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=p47 lab=nbias}
C {lab_pin.sym} 620 400 0 0 {name=p48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MO4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 920 370 0 0 {name=p49 lab=ib_upper}
C {lab_pin.sym} 920 430 0 0 {name=p50 lab=vss}
C {lab_pin.sym} 880 400 0 0 {name=p51 lab=nbias}
C {lab_pin.sym} 920 400 0 0 {name=p52 lab=vss}
T {gm/Id 5.4, Vds-Vdsat 431 mV} 40 60 0 0 0.2 0.2 {}
T {gm/Id 5.4, Vds-Vdsat 400 mV} 340 60 0 0 0.2 0.2 {}
T {21 uA, gm/Id 7.6, Vds-Vdsat 236 mV} 640 60 0 0 0.2 0.2 {}
T {21 uA, gm/Id 13.2, Vds-Vdsat 223 mV} 940 60 0 0 0.2 0.2 {}
T {off once started, 8 pA} 640 260 0 0 0.2 0.2 {}
T {10 uA, gm/Id 7.8, Vds-Vdsat 383 mV into a diode load} 40 460 0 0 0.2 0.2 {}
