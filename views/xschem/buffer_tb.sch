v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Unity-gain buffer at 0.4 V driving 2 pF} 0 -200 0 0 0.4 0.4 {}
N 0 -20 0 0 {lab=vdd}
N 0 60 0 80 {lab=0}
N 100 -20 100 0 {lab=inp}
N 100 60 100 80 {lab=0}
N 200 -20 200 0 {lab=ibias}
N 200 60 200 80 {lab=0}
N 400 -120 400 -80 {lab=vdd}
N 400 80 400 120 {lab=0}
N 360 80 360 120 {lab=ibias}
N 280 -20 320 -20 {lab=inp}
N 300 20 320 20 {lab=out}
N 300 20 300 180 {lab=out}
N 300 180 540 180 {lab=out}
N 540 0 540 180 {lab=out}
N 480 0 540 0 {lab=out}
N 540 0 580 0 {lab=out}
N 580 60 580 80 {lab=0}
C {miller_opamp.sym} 400 0 0 0 {name=xdut}
C {vsource.sym} 0 30 0 0 {name=vsup value=1.2 savecurrent=false}
C {vsource.sym} 100 30 0 0 {name=vin value=0.4 savecurrent=false}
C {isource.sym} 200 30 0 0 {name=ibias value=10u}
C {capa.sym} 580 30 0 0 {name=cload
m=1
value=2p
footprint=1206
device="ceramic capacitor"}
C {gnd.sym} 0 80 0 0 {name=l1 lab=0}
C {gnd.sym} 100 80 0 0 {name=l2 lab=0}
C {gnd.sym} 200 80 0 0 {name=l3 lab=0}
C {gnd.sym} 400 120 0 0 {name=l4 lab=0}
C {gnd.sym} 580 80 0 0 {name=l5 lab=0}
C {lab_pin.sym} 0 -20 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -20 0 0 {name=p2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 200 -20 0 0 {name=p3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 400 -120 0 0 {name=p4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 120 0 0 {name=p5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 -20 0 0 {name=p6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 580 0 0 1 {name=p7 sig_type=std_logic lab=out}
