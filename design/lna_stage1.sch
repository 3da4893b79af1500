v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nx 8 at jopt 0.6 ma per emitter, re(zopt) 56 ohm} 1140 -150 0 0 0.25 0.25 {}
T {nx 2 of q1's 8 upper emitters, always on, so low gain keeps 2 of 8} 1140 -310 0 0 0.25 0.25 {}
T {4.7k feed, a quarter of q5's 19k so base drops match, long for little noise at b1} 610 50 0 0 0.25 0.25 {}
T {rppd divider 2.6k over 10.4k, rho 0.8 at 0.1 ma} 110 -250 0 0 0.25 0.25 {}
T {diode tracks the cascode's vbe} 140 -80 0 0 0.25 0.25 {}
T {16 um cascode-base decoupling, small enough to keep its loop short} 610 -310 0 0 0.25 0.25 {}
T {about 10 ohm, little noise into c1, k held by the short loop} 610 -130 0 0 0.25 0.25 {}
T {about 130 ohm across lc1, widens the band over the corners} 1440 -310 0 0 0.25 0.25 {}
T {20 ohm, keeps the other stage off lc1's return} 1740 -310 0 0 0.25 0.25 {}
T {local decoupling of lc1's return} 2040 -310 0 0 0.25 0.25 {}
N 1020 -170 1020 -270 {lab=c1}
N 0 -270 0 -220 {lab=casd1}
N 0 -160 0 -100 {lab=dio1}
N 980 -140 960 -140 {lab=b1}
N 1020 -110 1020 -90 {lab=e1}
N 1020 -140 1080 -140 {lab=gnd}
N 1020 -330 1020 -350 {lab=c2}
N 980 -300 960 -300 {lab=cas1}
N 1020 -300 1080 -300 {lab=gnd}
N 500 30 500 10 {lab=vb1}
N 500 90 500 110 {lab=b1}
N 0 -330 0 -350 {lab=vcc}
N -40 -70 -60 -70 {lab=dio1}
N 0 -40 0 -20 {lab=gnd}
N 0 -70 60 -70 {lab=gnd}
N 500 -330 500 -350 {lab=casd1}
N 500 -270 500 -250 {lab=gnd}
N 500 -150 500 -170 {lab=casd1}
N 500 -90 500 -70 {lab=cas1}
N 1400 -330 1400 -350 {lab=vs1}
N 1400 -270 1400 -250 {lab=c2}
N 1700 -330 1700 -350 {lab=vcc}
N 1700 -270 1700 -250 {lab=vs1}
N 2000 -330 2000 -350 {lab=vs1}
N 2000 -270 2000 -250 {lab=gnd}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=b1}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=e1}
C {devices/opin.sym} -400 -220 0 0 {name=p3 lab=c2}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=vb1}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=vcc}
C {devices/iopin.sym} -400 -100 0 0 {name=p7 lab=vs1}
C {devices/ipin.sym} -400 -20 0 0 {name=p8 lab=casbd_hg}
C {devices/ipin.sym} -400 20 0 0 {name=p9 lab=casbd_lg}
C {devices/iopin.sym} -400 -60 0 0 {name=p6 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1000 -140 0 0 {name=q1
model=npn13G2
spiceprefix=X
Nx=8}
C {sg13g2_pr/npn13G2.sym} 1000 -300 0 0 {name=q2a
model=npn13G2
spiceprefix=X
Nx=2}
C {sg13g2_pr/rhigh.sym} 500 60 0 0 {name=rb1
w=1u
l=3.2u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=rt1
w=0.5u
l=4.84u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 0 -190 0 0 {name=rl1
w=0.5u
l=20.2u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/npn13G2.sym} -20 -70 0 0 {name=qd1
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/cap_cmim.sym} 500 -300 0 0 {name=cd1
model=cap_cmim
w=16u
l=16u
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 -120 0 0 {name=rd1
w=20u
l=0.5u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_wire.sym} 1020 -220 0 0 {name=l1 sig_type=std_logic lab=c1}
C {devices/lab_wire.sym} 0 -245 0 0 {name=l2 sig_type=std_logic lab=casd1}
C {devices/lab_wire.sym} 0 -130 0 0 {name=l3 sig_type=std_logic lab=dio1}
C {devices/lab_pin.sym} 960 -140 0 0 {name=l4 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1020 -90 3 0 {name=l5 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 1080 -140 0 1 {name=l6 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1020 -350 1 0 {name=l7 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 960 -300 0 0 {name=l8 sig_type=std_logic lab=cas1}
C {devices/lab_pin.sym} 1080 -300 0 1 {name=l9 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 500 10 1 0 {name=l10 sig_type=std_logic lab=vb1}
C {devices/lab_pin.sym} 500 110 3 0 {name=l11 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 0 -350 1 0 {name=l12 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -60 -70 0 0 {name=l13 sig_type=std_logic lab=dio1}
C {devices/lab_pin.sym} 0 -20 3 0 {name=l14 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 60 -70 0 1 {name=l15 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 500 -350 1 0 {name=l16 sig_type=std_logic lab=casd1}
C {devices/lab_pin.sym} 500 -250 3 0 {name=l17 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 500 -170 1 0 {name=l18 sig_type=std_logic lab=casd1}
C {devices/lab_pin.sym} 500 -70 3 0 {name=l19 sig_type=std_logic lab=cas1}
C {sg13g2_pr/rppd.sym} 1400 -300 0 0 {name=rsh1
w=1.5u
l=0.5u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1400 -350 1 0 {name=l40 sig_type=std_logic lab=vs1}
C {devices/lab_pin.sym} 1400 -250 3 0 {name=l41 sig_type=std_logic lab=c2}
C {sg13g2_pr/rppd.sym} 1700 -300 0 0 {name=rs1
w=20u
l=1.27u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 2000 -300 0 0 {name=cs1
model=cap_cmim
w=15u
l=60u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1700 -350 1 0 {name=l42 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1700 -250 3 0 {name=l43 sig_type=std_logic lab=vs1}
C {devices/lab_pin.sym} 2000 -350 1 0 {name=l44 sig_type=std_logic lab=vs1}
C {devices/lab_pin.sym} 2000 -250 3 0 {name=l45 sig_type=std_logic lab=gnd}
T {nx 6, on in high gain, with q2a the 8 upper emitters that the technique sized} 1140 -610 0 0 0.25 0.25 {}
T {nx 6, on in low gain, dumps 6 of 8 parts of q1's current} 1540 -610 0 0 0.25 0.25 {}
T {own decoupled node beside qs, never vs1, so no signal reaches lc1's return} 1940 -610 0 0 0.25 0.25 {}
T {6.5 ohm, 23 mv at 3.6 ma} 2240 -610 0 0 0.25 0.25 {}
T {switched bases, decoupled like cas1 with cd1 scaled to 6 emitters, so each edge takes little charge from the rail} 310 -690 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1000 -600 0 0 {name=q2b
model=npn13G2
spiceprefix=X
Nx=6}
C {devices/lab_pin.sym} 1020 -630 1 0 {name=l50 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l51 sig_type=std_logic lab=casb_hg}
C {devices/lab_pin.sym} 1020 -570 3 0 {name=l52 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=l53 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 -600 0 0 {name=qs
model=npn13G2
spiceprefix=X
Nx=6}
C {devices/lab_pin.sym} 1420 -630 1 0 {name=l54 sig_type=std_logic lab=vdump}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l55 sig_type=std_logic lab=casb_lg}
C {devices/lab_pin.sym} 1420 -570 3 0 {name=l56 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l57 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 2000 -600 0 0 {name=cdump
model=cap_cmim
w=16u
l=16u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2000 -650 1 0 {name=l58 sig_type=std_logic lab=vdump}
C {devices/lab_pin.sym} 2000 -550 3 0 {name=l59 sig_type=std_logic lab=gnd}
N 2000 -630 2000 -650 {lab=vdump}
N 2000 -570 2000 -550 {lab=gnd}
C {sg13g2_pr/rppd.sym} 2300 -600 0 0 {name=rdump
w=20u
l=0.5u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 2300 -650 1 0 {name=l60 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2300 -550 3 0 {name=l61 sig_type=std_logic lab=vdump}
N 2300 -630 2300 -650 {lab=vcc}
N 2300 -570 2300 -550 {lab=vdump}
C {sg13g2_pr/cap_cmim.sym} 400 -600 0 0 {name=cdh
model=cap_cmim
w=14u
l=14u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 400 -650 1 0 {name=l62 sig_type=std_logic lab=casbd_hg}
C {devices/lab_pin.sym} 400 -550 3 0 {name=l63 sig_type=std_logic lab=gnd}
N 400 -630 400 -650 {lab=casbd_hg}
N 400 -570 400 -550 {lab=gnd}
C {sg13g2_pr/rppd.sym} 500 -600 0 0 {name=rdh
w=20u
l=0.5u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 500 -650 1 0 {name=l64 sig_type=std_logic lab=casbd_hg}
C {devices/lab_pin.sym} 500 -550 3 0 {name=l65 sig_type=std_logic lab=casb_hg}
N 500 -630 500 -650 {lab=casbd_hg}
N 500 -570 500 -550 {lab=casb_hg}
C {sg13g2_pr/cap_cmim.sym} 650 -600 0 0 {name=cdl
model=cap_cmim
w=14u
l=14u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 650 -650 1 0 {name=l66 sig_type=std_logic lab=casbd_lg}
C {devices/lab_pin.sym} 650 -550 3 0 {name=l67 sig_type=std_logic lab=gnd}
N 650 -630 650 -650 {lab=casbd_lg}
N 650 -570 650 -550 {lab=gnd}
C {sg13g2_pr/rppd.sym} 750 -600 0 0 {name=rdl
w=20u
l=1.5u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 750 -650 1 0 {name=l68 sig_type=std_logic lab=casbd_lg}
C {devices/lab_pin.sym} 750 -550 3 0 {name=l69 sig_type=std_logic lab=casb_lg}
N 750 -630 750 -650 {lab=casbd_lg}
N 750 -570 750 -550 {lab=casb_lg}
