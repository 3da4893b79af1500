v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iref diode, 100 ua, long channel for matching} 140 -310 0 0 0.25 0.25 {}
T {passes the diode's gate line when en is high} 140 -180 0 0 0.25 0.25 {}
T {pulls the mirror gates to vcc when en is low} 740 -310 0 0 0.25 0.25 {}
T {gate line filter} 710 -150 0 0 0.25 0.25 {}
T {12x, 1.2 ma into q5} 1340 -310 0 0 0.25 0.25 {}
T {13.5x, 1.35 ma into q6} 1840 -310 0 0 0.25 0.25 {}
T {nx 2, a quarter of q1} 1340 -160 0 0 0.25 0.25 {}
T {four units of rb1, 4x the stage feed with the heads} 1330 100 0 0 0.25 0.25 {}
T {3 x 10 ohm, 0.6 ohm under 4x le's dc resistance because q1 runs hotter than q5} 1100 300 0 0 0.25 0.25 {}
T {nx 2, a quarter of q3} 1840 -160 0 0 0.25 0.25 {}
T {four units of rb2, 4x the stage feed with the heads} 1830 100 0 0 0.25 0.25 {}
T {keeps about 30 ua in each cascode with en low} 2310 -310 0 0 0.25 0.25 {}
T {keeps about 30 ua in each cascode with en low} 2310 -140 0 0 0.25 0.25 {}
T {vb decoupling} 2310 30 0 0 0.25 0.25 {}
T {vb decoupling} 2310 200 0 0 0.25 0.25 {}
T {vcc decoupling} 2310 370 0 0 0.25 0.25 {}
N 20 -270 20 -200 {lab=iref}
N 1220 -270 1220 -180 {lab=vb1}
N 1720 -270 1720 -180 {lab=vb2}
N 20 -330 20 -350 {lab=vcc}
N -20 -300 -40 -300 {lab=iref}
N 20 -300 80 -300 {lab=vcc}
N -20 -170 -40 -170 {lab=en}
N 20 -140 20 -120 {lab=pg}
N 20 -170 80 -170 {lab=gnd}
N 620 -330 620 -350 {lab=vcc}
N 580 -300 560 -300 {lab=en}
N 620 -270 620 -250 {lab=pg}
N 620 -300 680 -300 {lab=vcc}
N 600 -170 600 -190 {lab=pg}
N 600 -110 600 -90 {lab=vcc}
N 1220 -330 1220 -350 {lab=vcc}
N 1180 -300 1160 -300 {lab=pg}
N 1220 -300 1280 -300 {lab=vcc}
N 1720 -330 1720 -350 {lab=vcc}
N 1680 -300 1660 -300 {lab=pg}
N 1720 -300 1780 -300 {lab=vcc}
N 1180 -150 1160 -150 {lab=b5}
N 1220 -120 1220 -100 {lab=e5}
N 1220 -150 1280 -150 {lab=gnd}
N 1100 190 1100 170 {lab=e5}
N 1100 250 1100 270 {lab=gnd}
N 1240 190 1240 170 {lab=e5}
N 1240 250 1240 270 {lab=gnd}
N 1380 190 1380 170 {lab=e5}
N 1380 250 1380 270 {lab=gnd}
N 1680 -150 1660 -150 {lab=b6}
N 1720 -120 1720 -100 {lab=gnd}
N 1720 -150 1780 -150 {lab=gnd}
N 2200 -330 2200 -350 {lab=vcc}
N 2200 -270 2200 -250 {lab=vb1}
N 2200 -160 2200 -180 {lab=vcc}
N 2200 -100 2200 -80 {lab=vb2}
N 2200 10 2200 -10 {lab=vb1}
N 2200 70 2200 90 {lab=gnd}
N 2200 180 2200 160 {lab=vb2}
N 2200 240 2200 260 {lab=gnd}
N 2200 350 2200 330 {lab=vcc}
N 2200 410 2200 430 {lab=gnd}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=en}
C {devices/opin.sym} -400 -220 0 0 {name=p3 lab=vb1}
C {devices/opin.sym} -400 -180 0 0 {name=p4 lab=vb2}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=vcc}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=mp0
l=1u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -170 0 0 {name=mn0
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=mp3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 -140 0 0 {name=cpg
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=mp1
l=1u
w=120u
ng=24
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -300 0 0 {name=mp2
l=1u
w=135u
ng=27
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1200 -150 0 0 {name=q5
model=npn13G2
spiceprefix=X
Nx=2}
C {sg13g2_pr/rhigh.sym} 1280 40 0 0 {name=rb5a
w=1u
l=3.2u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1280 10 1 0 {name=lr5at sig_type=std_logic lab=vb1}
C {devices/lab_pin.sym} 1280 70 3 0 {name=lr5ab sig_type=std_logic lab=rb5_1}
C {sg13g2_pr/rhigh.sym} 1360 40 0 0 {name=rb5b
w=1u
l=3.2u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1360 10 1 0 {name=lr5bt sig_type=std_logic lab=rb5_1}
C {devices/lab_pin.sym} 1360 70 3 0 {name=lr5bb sig_type=std_logic lab=rb5_2}
C {sg13g2_pr/rhigh.sym} 1440 40 0 0 {name=rb5c
w=1u
l=3.2u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1440 10 1 0 {name=lr5ct sig_type=std_logic lab=rb5_2}
C {devices/lab_pin.sym} 1440 70 3 0 {name=lr5cb sig_type=std_logic lab=rb5_3}
C {sg13g2_pr/rhigh.sym} 1520 40 0 0 {name=rb5d
w=1u
l=3.2u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1520 10 1 0 {name=lr5dt sig_type=std_logic lab=rb5_3}
C {devices/lab_pin.sym} 1520 70 3 0 {name=lr5db sig_type=std_logic lab=b5}
C {sg13g2_pr/rppd.sym} 1100 220 0 0 {name=re5a
w=20u
l=0.5u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 1240 220 0 0 {name=re5b
w=20u
l=0.5u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 1380 220 0 0 {name=re5c
w=20u
l=0.5u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/npn13G2.sym} 1700 -150 0 0 {name=q6
model=npn13G2
spiceprefix=X
Nx=2}
C {sg13g2_pr/rhigh.sym} 1780 40 0 0 {name=rb6a
w=1u
l=1.6u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1780 10 1 0 {name=lr6at sig_type=std_logic lab=vb2}
C {devices/lab_pin.sym} 1780 70 3 0 {name=lr6ab sig_type=std_logic lab=rb6_1}
C {sg13g2_pr/rhigh.sym} 1860 40 0 0 {name=rb6b
w=1u
l=1.6u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1860 10 1 0 {name=lr6bt sig_type=std_logic lab=rb6_1}
C {devices/lab_pin.sym} 1860 70 3 0 {name=lr6bb sig_type=std_logic lab=rb6_2}
C {sg13g2_pr/rhigh.sym} 1940 40 0 0 {name=rb6c
w=1u
l=1.6u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1940 10 1 0 {name=lr6ct sig_type=std_logic lab=rb6_2}
C {devices/lab_pin.sym} 1940 70 3 0 {name=lr6cb sig_type=std_logic lab=rb6_3}
C {sg13g2_pr/rhigh.sym} 2020 40 0 0 {name=rb6d
w=1u
l=1.6u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 2020 10 1 0 {name=lr6dt sig_type=std_logic lab=rb6_3}
C {devices/lab_pin.sym} 2020 70 3 0 {name=lr6db sig_type=std_logic lab=b6}
C {sg13g2_pr/rhigh.sym} 2200 -300 0 0 {name=rk1
w=0.5u
l=60u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rhigh.sym} 2200 -130 0 0 {name=rk2
w=0.5u
l=60u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 2200 40 0 0 {name=cb1
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2200 210 0 0 {name=cb2
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2200 380 0 0 {name=cdec
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X}
C {devices/lab_wire.sym} 20 -235 0 0 {name=l1 sig_type=std_logic lab=iref}
C {devices/lab_wire.sym} 1220 -225 0 0 {name=l2 sig_type=std_logic lab=vb1}
C {devices/lab_wire.sym} 1720 -225 0 0 {name=l3 sig_type=std_logic lab=vb2}
C {devices/lab_pin.sym} 20 -350 1 0 {name=l4 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -40 -300 0 0 {name=l5 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 80 -300 0 1 {name=l6 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -40 -170 0 0 {name=l7 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 -120 3 0 {name=l8 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 80 -170 0 1 {name=l9 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 620 -350 1 0 {name=l10 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 560 -300 0 0 {name=l11 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 620 -250 3 0 {name=l12 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 680 -300 0 1 {name=l13 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 600 -190 1 0 {name=l14 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 600 -90 3 0 {name=l15 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1220 -350 1 0 {name=l16 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1160 -300 0 0 {name=l17 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1280 -300 0 1 {name=l18 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1720 -350 1 0 {name=l19 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1660 -300 0 0 {name=l20 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1780 -300 0 1 {name=l21 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1160 -150 0 0 {name=l22 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 1220 -100 3 0 {name=l23 sig_type=std_logic lab=e5}
C {devices/lab_pin.sym} 1280 -150 0 1 {name=l24 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1100 170 1 0 {name=l27 sig_type=std_logic lab=e5}
C {devices/lab_pin.sym} 1100 270 3 0 {name=l28 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1240 170 1 0 {name=l29 sig_type=std_logic lab=e5}
C {devices/lab_pin.sym} 1240 270 3 0 {name=l30 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1380 170 1 0 {name=l31 sig_type=std_logic lab=e5}
C {devices/lab_pin.sym} 1380 270 3 0 {name=l32 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1660 -150 0 0 {name=l33 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 1720 -100 3 0 {name=l34 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1780 -150 0 1 {name=l35 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2200 -350 1 0 {name=l38 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2200 -250 3 0 {name=l39 sig_type=std_logic lab=vb1}
C {devices/lab_pin.sym} 2200 -180 1 0 {name=l40 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2200 -80 3 0 {name=l41 sig_type=std_logic lab=vb2}
C {devices/lab_pin.sym} 2200 -10 1 0 {name=l42 sig_type=std_logic lab=vb1}
C {devices/lab_pin.sym} 2200 90 3 0 {name=l43 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2200 160 1 0 {name=l44 sig_type=std_logic lab=vb2}
C {devices/lab_pin.sym} 2200 260 3 0 {name=l45 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2200 330 1 0 {name=l46 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2200 430 3 0 {name=l47 sig_type=std_logic lab=gnd}
T {floating en disables the bias} 2310 540 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 2200 550 0 0 {name=rpd
w=0.5u
l=60u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 2200 500 1 0 {name=l48 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2200 600 3 0 {name=l49 sig_type=std_logic lab=gnd}
N 2200 520 2200 500 {lab=en}
N 2200 580 2200 600 {lab=gnd}
