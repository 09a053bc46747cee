v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -140 0 0 {name=p3 lab=d}
C {ipin.sym} -600 -110 0 0 {name=p4 lab=vcas}
C {iopin.sym} -600 -80 0 0 {name=p5 lab=src}
C {iopin.sym} -600 -50 0 0 {name=p6 lab=outp}
C {iopin.sym} -600 -20 0 0 {name=p7 lab=outn}
N -360 -170 -360 -150 {lab=vdd}
C {lab_pin.sym} -360 -170 1 0 {name=l1 sig_type=std_logic lab=vdd}
N -420 -120 -400 -120 {lab=d}
C {lab_pin.sym} -420 -120 0 0 {name=l2 sig_type=std_logic lab=d}
N -360 -90 -360 -70 {lab=db}
C {lab_pin.sym} -360 -70 3 0 {name=l3 sig_type=std_logic lab=db}
N -360 -120 -340 -120 {lab=vdd}
C {lab_pin.sym} -340 -120 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -380 -120 0 0 {name=Mp1
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -360 -30 -360 -10 {lab=db}
C {lab_pin.sym} -360 -30 1 0 {name=l5 sig_type=std_logic lab=db}
N -420 20 -400 20 {lab=d}
C {lab_pin.sym} -420 20 0 0 {name=l6 sig_type=std_logic lab=d}
N -360 50 -360 70 {lab=vss}
C {lab_pin.sym} -360 70 3 0 {name=l7 sig_type=std_logic lab=vss}
N -360 20 -340 20 {lab=vss}
C {lab_pin.sym} -340 20 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -380 20 0 0 {name=Mn1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -180 -170 -180 -150 {lab=vdd}
C {lab_pin.sym} -180 -170 1 0 {name=l9 sig_type=std_logic lab=vdd}
N -240 -120 -220 -120 {lab=db}
C {lab_pin.sym} -240 -120 0 0 {name=l10 sig_type=std_logic lab=db}
N -180 -90 -180 -70 {lab=dbuf}
C {lab_pin.sym} -180 -70 3 0 {name=l11 sig_type=std_logic lab=dbuf}
N -180 -120 -160 -120 {lab=vdd}
C {lab_pin.sym} -160 -120 2 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 -120 0 0 {name=Mp2
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -180 -30 -180 -10 {lab=dbuf}
C {lab_pin.sym} -180 -30 1 0 {name=l13 sig_type=std_logic lab=dbuf}
N -240 20 -220 20 {lab=db}
C {lab_pin.sym} -240 20 0 0 {name=l14 sig_type=std_logic lab=db}
N -180 50 -180 70 {lab=vss}
C {lab_pin.sym} -180 70 3 0 {name=l15 sig_type=std_logic lab=vss}
N -180 20 -160 20 {lab=vss}
C {lab_pin.sym} -160 20 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 20 0 0 {name=Mn2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 -170 20 -150 {lab=outp}
C {lab_pin.sym} 20 -170 1 0 {name=l17 sig_type=std_logic lab=outp}
N -40 -120 -20 -120 {lab=dbuf}
C {lab_pin.sym} -40 -120 0 0 {name=l18 sig_type=std_logic lab=dbuf}
N 20 -90 20 -70 {lab=com}
C {lab_pin.sym} 20 -70 3 0 {name=l19 sig_type=std_logic lab=com}
N 20 -120 40 -120 {lab=vss}
C {lab_pin.sym} 40 -120 2 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -120 0 0 {name=Msp
W=16
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 200 -170 200 -150 {lab=outn}
C {lab_pin.sym} 200 -170 1 0 {name=l21 sig_type=std_logic lab=outn}
N 140 -120 160 -120 {lab=db}
C {lab_pin.sym} 140 -120 0 0 {name=l22 sig_type=std_logic lab=db}
N 200 -90 200 -70 {lab=com}
C {lab_pin.sym} 200 -70 3 0 {name=l23 sig_type=std_logic lab=com}
N 200 -120 220 -120 {lab=vss}
C {lab_pin.sym} 220 -120 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 -120 0 0 {name=Msn
W=16
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 110 -30 110 -10 {lab=com}
C {lab_pin.sym} 110 -30 1 0 {name=l25 sig_type=std_logic lab=com}
N 50 20 70 20 {lab=vcas}
C {lab_pin.sym} 50 20 0 0 {name=l26 sig_type=std_logic lab=vcas}
N 110 50 110 70 {lab=src}
C {lab_pin.sym} 110 70 3 0 {name=l27 sig_type=std_logic lab=src}
N 110 20 130 20 {lab=vss}
C {lab_pin.sym} 130 20 2 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 90 20 0 0 {name=Mcas
W=32
L=0.15
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
