v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {about 165k, a floating gain selects high gain} 110 -410 0 0 0.25 0.25 {}
T {one complementary pair, so both drivers switch at one threshold} 410 -410 0 0 0.25 0.25 {}
T {rail of its own at the cascode-base level, stage 1's divider at 4x current} 1010 -410 0 0 0.25 0.25 {}
T {0.4 ma, so the rail recovers within a few ns from the charge of a rising base} 1010 -390 0 0 0.25 0.25 {}
T {nx 4 at 0.1 ma per emitter, the density of qd1} 1010 -110 0 0 0.25 0.25 {}
T {about 1.4 pf} 1310 -250 0 0 0.25 0.25 {}
T {strong pull-up from the rail: the rising base is up within 2 ns} 1610 -410 0 0 0.25 0.25 {}
T {weak pull-down to the park node: the falling base leaves after that,} 1610 -160 0 0 0.25 0.25 {}
T {so q2a never carries q1's current alone, and it stops about 0.4 v below the rail} 1610 -140 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=gain}
C {devices/opin.sym} -400 -260 0 0 {name=p2 lab=casbd_hg}
C {devices/opin.sym} -400 -220 0 0 {name=p3 lab=casbd_lg}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=vcc}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=gnd}
C {sg13g2_pr/rhigh.sym} 100 -300 0 0 {name=rpu
w=0.5u
l=60u
model=rhigh
body=gnd
b=0
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 100 -330 1 0 {name=l1 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 100 -270 3 0 {name=l2 sig_type=std_logic lab=gain}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=mpa
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 -270 3 0 {name=l3 sig_type=std_logic lab=gain_b}
C {devices/lab_pin.sym} 420 -330 1 0 {name=l4 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l5 sig_type=std_logic lab=gain}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l6 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=mna
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 1 0 {name=l7 sig_type=std_logic lab=gain_b}
C {devices/lab_pin.sym} 420 -170 3 0 {name=l8 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l9 sig_type=std_logic lab=gain}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l10 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -300 0 0 {name=mpb
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 720 -270 3 0 {name=l11 sig_type=std_logic lab=gain_t}
C {devices/lab_pin.sym} 720 -330 1 0 {name=l12 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l13 sig_type=std_logic lab=gain_b}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l14 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -200 0 0 {name=mnb
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 1 0 {name=l15 sig_type=std_logic lab=gain_t}
C {devices/lab_pin.sym} 720 -170 3 0 {name=l16 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l17 sig_type=std_logic lab=gain_b}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l18 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1000 -300 0 0 {name=rtg
w=2u
l=4.84u
model=rppd
body=gnd
b=0
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1000 -330 1 0 {name=l19 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1000 -270 3 0 {name=l20 sig_type=std_logic lab=rail}
C {sg13g2_pr/rppd.sym} 1000 -200 0 0 {name=rlg
w=2u
l=20.2u
model=rppd
body=gnd
b=0
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1000 -230 1 0 {name=l21 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 1000 -170 3 0 {name=l22 sig_type=std_logic lab=park}
C {sg13g2_pr/npn13G2.sym} 980 -80 0 0 {name=qdg
model=npn13G2
spiceprefix=X
Nx=4}
C {devices/lab_pin.sym} 1000 -110 1 0 {name=l23 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 960 -80 0 0 {name=l24 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 1000 -50 3 0 {name=l25 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1000 -80 0 1 {name=l26 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1300 -300 0 0 {name=crail
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1300 -330 1 0 {name=l27 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 1300 -270 3 0 {name=l28 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -300 0 0 {name=mph
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1620 -270 3 0 {name=l29 sig_type=std_logic lab=casbd_hg}
C {devices/lab_pin.sym} 1620 -330 1 0 {name=l30 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l31 sig_type=std_logic lab=gain_b}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l32 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -200 0 0 {name=mqh
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1620 -170 3 0 {name=l33 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 1620 -230 1 0 {name=l34 sig_type=std_logic lab=casbd_hg}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l35 sig_type=std_logic lab=gain_t}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l36 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -300 0 0 {name=mpl
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1920 -270 3 0 {name=l37 sig_type=std_logic lab=casbd_lg}
C {devices/lab_pin.sym} 1920 -330 1 0 {name=l38 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l39 sig_type=std_logic lab=gain_t}
C {devices/lab_pin.sym} 1920 -300 0 1 {name=l40 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -200 0 0 {name=mql
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1920 -170 3 0 {name=l41 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 1920 -230 1 0 {name=l42 sig_type=std_logic lab=casbd_lg}
C {devices/lab_pin.sym} 1880 -200 0 0 {name=l43 sig_type=std_logic lab=gain_b}
C {devices/lab_pin.sym} 1920 -200 0 1 {name=l44 sig_type=std_logic lab=vcc}
