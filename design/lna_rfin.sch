v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {signal pad of the gsg, model is empty} 50 -250 0 0 0.25 0.25 {}
T {ground pads} 450 -250 0 0 0.25 0.25 {}
T {ground pads} 850 -250 0 0 0.25 0.25 {}
T {input dc block, bottom plate on the pad side where lesd absorbs it} 910 -10 0 0 0.25 0.25 {}
N 0 -200 0 -180 {lab=rfin}
N 400 -200 400 -180 {lab=gnd}
N 800 -200 800 -180 {lab=gnd}
N 800 -30 800 -50 {lab=rf1}
N 800 30 800 50 {lab=rfin}
C {devices/iopin.sym} -400 -240 0 0 {name=p1 lab=rfin}
C {devices/opin.sym} -400 -200 0 0 {name=p2 lab=rf1}
C {devices/iopin.sym} -400 -160 0 0 {name=p3 lab=gnd}
C {sg13g2_pr/bondpad.sym} 0 -240 0 0 {name=pad
model=bondpad
spiceprefix=X
size=60u
shape=0
padtype=0}
C {sg13g2_pr/bondpad.sym} 400 -240 0 0 {name=padg1
model=bondpad
spiceprefix=X
size=60u
shape=0
padtype=0}
C {sg13g2_pr/bondpad.sym} 800 -240 0 0 {name=padg2
model=bondpad
spiceprefix=X
size=60u
shape=0
padtype=0}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=cin
model=cap_cmim
w=10.62u
l=10.62u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 -180 3 0 {name=l1 sig_type=std_logic lab=rfin}
C {devices/lab_pin.sym} 400 -180 3 0 {name=l2 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 800 -180 3 0 {name=l3 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 800 -50 1 0 {name=l6 sig_type=std_logic lab=rf1}
C {devices/lab_pin.sym} 800 50 3 0 {name=l7 sig_type=std_logic lab=rfin}
