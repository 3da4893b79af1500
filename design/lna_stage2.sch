v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {interstage dc block} 610 50 0 0 0.25 0.25 {}
T {2.5k feed, a quarter of q6's 10k} 1610 -90 0 0 0.25 0.25 {}
T {nx 8, 5.4 ma, slightly above jopt for gain} 1140 -150 0 0 0.25 0.25 {}
T {equal to q3} 1140 -310 0 0 0.25 0.25 {}
T {rppd divider 2.6k over 10.4k, rho 0.8 at 0.1 ma} 110 -250 0 0 0.25 0.25 {}
T {diode tracks the cascode's vbe} 140 -80 0 0 0.25 0.25 {}
T {16 um cascode-base decoupling, small enough to keep its loop short} 610 -310 0 0 0.25 0.25 {}
T {about 23 ohm, holds k above 1.5 with 1.5x the drawn loop} 610 -130 0 0 0.25 0.25 {}
T {output dc block} 1610 -310 0 0 0.25 0.25 {}
T {about 200 ohm across lc2, output q low enough for s22 over the corners} 1940 -310 0 0 0.25 0.25 {}
T {20 ohm, keeps the other stage off lc2's return} 2240 -310 0 0 0.25 0.25 {}
T {local decoupling of lc2's return} 2540 -310 0 0 0.25 0.25 {}
N 1020 -170 1020 -270 {lab=c3}
N 0 -270 0 -220 {lab=casd2}
N 0 -160 0 -100 {lab=dio2}
N 500 30 500 10 {lab=m}
N 500 90 500 110 {lab=in}
N 1500 -110 1500 -130 {lab=vb2}
N 1500 -50 1500 -30 {lab=b3}
N 980 -140 960 -140 {lab=b3}
N 1020 -110 1020 -90 {lab=gnd}
N 1020 -140 1080 -140 {lab=gnd}
N 1020 -330 1020 -350 {lab=c4}
N 980 -300 960 -300 {lab=cas2}
N 1020 -300 1080 -300 {lab=gnd}
N 0 -330 0 -350 {lab=vcc}
N -40 -70 -60 -70 {lab=dio2}
N 0 -40 0 -20 {lab=gnd}
N 0 -70 60 -70 {lab=gnd}
N 500 -330 500 -350 {lab=casd2}
N 500 -270 500 -250 {lab=gnd}
N 500 -150 500 -170 {lab=casd2}
N 500 -90 500 -70 {lab=cas2}
N 1500 -330 1500 -350 {lab=out}
N 1500 -270 1500 -250 {lab=c4}
N 1900 -330 1900 -350 {lab=vs2}
N 1900 -270 1900 -250 {lab=c4}
N 2200 -330 2200 -350 {lab=vcc}
N 2200 -270 2200 -250 {lab=vs2}
N 2500 -330 2500 -350 {lab=vs2}
N 2500 -270 2500 -250 {lab=gnd}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=m}
C {devices/iopin.sym} -400 -220 0 0 {name=p3 lab=b3}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=c4}
C {devices/opin.sym} -400 -140 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -400 -100 0 0 {name=p6 lab=vb2}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=vcc}
C {devices/iopin.sym} -400 -20 0 0 {name=p9 lab=vs2}
C {devices/iopin.sym} -400 20 0 0 {name=p8 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 500 60 0 0 {name=cm
model=cap_cmim
w=5.36u
l=5.36u
m=1
spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1500 -80 0 0 {name=rb2
w=1u
l=1.6u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/npn13G2.sym} 1000 -140 0 0 {name=q3
model=npn13G2
spiceprefix=X
Nx=8}
C {sg13g2_pr/npn13G2.sym} 1000 -300 0 0 {name=q4
model=npn13G2
spiceprefix=X
Nx=8}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=rt2
w=0.5u
l=4.84u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 0 -190 0 0 {name=rl2
w=0.5u
l=20.2u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/npn13G2.sym} -20 -70 0 0 {name=qd2
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/cap_cmim.sym} 500 -300 0 0 {name=cd2
model=cap_cmim
w=16u
l=16u
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 -120 0 0 {name=rd2
w=20u
l=1.5u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 1500 -300 0 0 {name=cout
model=cap_cmim
w=7.12u
l=7.12u
m=1
spiceprefix=X}
C {devices/lab_wire.sym} 1020 -220 0 0 {name=l1 sig_type=std_logic lab=c3}
C {devices/lab_wire.sym} 0 -245 0 0 {name=l2 sig_type=std_logic lab=casd2}
C {devices/lab_wire.sym} 0 -130 0 0 {name=l3 sig_type=std_logic lab=dio2}
C {devices/lab_pin.sym} 500 10 1 0 {name=l4 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 500 110 3 0 {name=l5 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1500 -130 1 0 {name=l8 sig_type=std_logic lab=vb2}
C {devices/lab_pin.sym} 1500 -30 3 0 {name=l9 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 960 -140 0 0 {name=l10 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1020 -90 3 0 {name=l11 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1080 -140 0 1 {name=l12 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1020 -350 1 0 {name=l13 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 960 -300 0 0 {name=l14 sig_type=std_logic lab=cas2}
C {devices/lab_pin.sym} 1080 -300 0 1 {name=l15 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 0 -350 1 0 {name=l16 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -60 -70 0 0 {name=l17 sig_type=std_logic lab=dio2}
C {devices/lab_pin.sym} 0 -20 3 0 {name=l18 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 60 -70 0 1 {name=l19 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 500 -350 1 0 {name=l20 sig_type=std_logic lab=casd2}
C {devices/lab_pin.sym} 500 -250 3 0 {name=l21 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 500 -170 1 0 {name=l22 sig_type=std_logic lab=casd2}
C {devices/lab_pin.sym} 500 -70 3 0 {name=l23 sig_type=std_logic lab=cas2}
C {devices/lab_pin.sym} 1500 -350 1 0 {name=l24 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1500 -250 3 0 {name=l25 sig_type=std_logic lab=c4}
C {sg13g2_pr/rppd.sym} 1900 -300 0 0 {name=rsh2
w=1u
l=0.5u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1900 -350 1 0 {name=l40 sig_type=std_logic lab=vs2}
C {devices/lab_pin.sym} 1900 -250 3 0 {name=l41 sig_type=std_logic lab=c4}
C {sg13g2_pr/rppd.sym} 2200 -300 0 0 {name=rs2
w=20u
l=1.27u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 2500 -300 0 0 {name=cs2
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2200 -350 1 0 {name=l42 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2200 -250 3 0 {name=l43 sig_type=std_logic lab=vs2}
C {devices/lab_pin.sym} 2500 -350 1 0 {name=l44 sig_type=std_logic lab=vs2}
C {devices/lab_pin.sym} 2500 -250 3 0 {name=l45 sig_type=std_logic lab=gnd}
