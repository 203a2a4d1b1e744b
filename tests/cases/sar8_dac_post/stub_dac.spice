* sar8_dac of ideal parts: binary groups of 4 fF units, level-1 switches
* without capacitance, 2 fF from TOP to VREFP and 10 fF from TOP to VSS, and
* a junction on VIN whose capacitance falls as VIN rises
.subckt sar8_dac VDD VSS VIN VREFP VREFN VCM TOP TS TSB SMP P1 P2 P3 P4 P5 P6 P7 P8 P9 N1 N2 N3 N4 N5 N6 N7 N8 N9
.model switch nmos level=1 vto=0.3 kp=2e-3
.model junction d is=1e-18 cjo=1p vj=0.7 m=0.5
c1 TOP b1 4f
c2 TOP b2 4f
c3 TOP b3 8f
c4 TOP b4 16f
c5 TOP b5 32f
c6 TOP b6 64f
c7 TOP b7 128f
c8 TOP b8 256f
c9 TOP b9 512f
min1 b1 SMP VIN VSS switch w=10u l=1u
min2 b2 SMP VIN VSS switch w=10u l=1u
min3 b3 SMP VIN VSS switch w=10u l=1u
min4 b4 SMP VIN VSS switch w=10u l=1u
min5 b5 SMP VIN VSS switch w=10u l=1u
min6 b6 SMP VIN VSS switch w=10u l=1u
min7 b7 SMP VIN VSS switch w=10u l=1u
min8 b8 SMP VIN VSS switch w=10u l=1u
min9 b9 SMP VIN VSS switch w=10u l=1u
mp1 b1 P1 VREFP VSS switch w=10u l=1u
mp2 b2 P2 VREFP VSS switch w=10u l=1u
mp3 b3 P3 VREFP VSS switch w=10u l=1u
mp4 b4 P4 VREFP VSS switch w=10u l=1u
mp5 b5 P5 VREFP VSS switch w=10u l=1u
mp6 b6 P6 VREFP VSS switch w=10u l=1u
mp7 b7 P7 VREFP VSS switch w=10u l=1u
mp8 b8 P8 VREFP VSS switch w=10u l=1u
mp9 b9 P9 VREFP VSS switch w=10u l=1u
mn1 b1 N1 VREFN VSS switch w=10u l=1u
mn2 b2 N2 VREFN VSS switch w=10u l=1u
mn3 b3 N3 VREFN VSS switch w=10u l=1u
mn4 b4 N4 VREFN VSS switch w=10u l=1u
mn5 b5 N5 VREFN VSS switch w=10u l=1u
mn6 b6 N6 VREFN VSS switch w=10u l=1u
mn7 b7 N7 VREFN VSS switch w=10u l=1u
mn8 b8 N8 VREFN VSS switch w=10u l=1u
mn9 b9 N9 VREFN VSS switch w=10u l=1u
mtop TOP TS VCM VSS switch w=10u l=1u
ccouple TOP VREFP 2f
cstray TOP VSS 10f
dload VSS VIN junction
.ends sar8_dac
