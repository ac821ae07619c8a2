v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vref}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -160 0 0 {name=p3 lab=vbl}
C {opin.sym} -400 -140 0 0 {name=p4 lab=vtl}
C {opin.sym} -400 -120 0 0 {name=p5 lab=vth}
T {TAPS} -400 -60 0 0 0.3 0.3 {}
T {Taps are counted in units from vref: vbl 1, vtl 7, vth 17, and 800 in all.
Units are 10 um wide because contact resistance follows neither the rsh corner
nor its temperature coefficient, and at 2 um it would move the taps against the bulk by up to 3%.} -400 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R1 w=10e-6 l=3.57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=p6 lab=vref}
C {lab_pin.sym} 0 230 0 0 {name=p7 lab=vbl}
T {unit, 100 ohm, 1 mV} 30 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=R2 w=10e-6 l=22.77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 0 {name=p8 lab=vbl}
C {lab_pin.sym} 300 230 0 0 {name=p9 lab=vtl}
T {6 units} 330 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=R3 w=10e-6 l=3.57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=p10 lab=vtl}
C {lab_pin.sym} 600 230 0 0 {name=p11 lab=step8}
T {unit} 630 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=R4 w=10e-6 l=3.57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 170 0 0 {name=p12 lab=step8}
C {lab_pin.sym} 900 230 0 0 {name=p13 lab=step9}
T {unit} 930 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=R5 w=10e-6 l=3.57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=p14 lab=step9}
C {lab_pin.sym} 1200 230 0 0 {name=p15 lab=step10}
T {unit} 1230 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 200 0 0 {name=R6 w=10e-6 l=3.57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 170 0 0 {name=p16 lab=step10}
C {lab_pin.sym} 1500 230 0 0 {name=p17 lab=step11}
T {unit} 1530 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 200 0 0 {name=R7 w=10e-6 l=22.77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 170 0 0 {name=p18 lab=step11}
C {lab_pin.sym} 1800 230 0 0 {name=p19 lab=vth}
T {6 units} 1830 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 200 0 0 {name=R8 w=10e-6 l=7.41e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 170 0 0 {name=p20 lab=vth}
C {lab_pin.sym} 2100 230 0 0 {name=p21 lab=step19}
T {2 units} 2130 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 200 0 0 {name=R9 w=10e-6 l=3.57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 170 0 0 {name=p22 lab=step19}
C {lab_pin.sym} 2400 230 0 0 {name=p23 lab=step20}
T {unit} 2430 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 200 0 0 {name=R10 w=10e-6 l=3.57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 170 0 0 {name=p24 lab=step20}
C {lab_pin.sym} 2700 230 0 0 {name=p25 lab=step21}
T {unit} 2730 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 200 0 0 {name=R11 w=10e-6 l=3.57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 170 0 0 {name=p26 lab=step21}
C {lab_pin.sym} 3000 230 0 0 {name=p27 lab=step22}
T {unit} 3030 150 0 0 0.2 0.2 {}
T {BULK} -400 340 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R12 w=2e-6 l=600.07e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 0 {name=p28 lab=step22}
C {lab_pin.sym} 0 530 0 0 {name=p29 lab=vss}
T {778 units, fitted at tt so the taps sit at exact units} 30 450 0 0 0.2 0.2 {}
T {To move a tap by one or two units, give its name to the step node where it should sit
and name its old node after its own unit count. A larger move lengthens the span on one side of the tap
by 3.84 um a unit and shortens the span or bulk on the other side by as many units (0.772 um a unit
for the bulk), which keeps 800 units and 10 uA.} -400 620 0 0 0.2 0.2 {}
