v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -800 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -800 -140 0 0 {name=p3 lab=d}
C {ipin.sym} -800 -110 0 0 {name=p4 lab=vcas}
C {iopin.sym} -800 -80 0 0 {name=p5 lab=src}
C {iopin.sym} -800 -50 0 0 {name=p6 lab=outp}
C {iopin.sym} -800 -20 0 0 {name=p7 lab=outn}
N -580 -170 -580 -150 {lab=vdd}
C {lab_pin.sym} -580 -170 1 0 {name=l1 sig_type=std_logic lab=vdd}
N -640 -120 -620 -120 {lab=d}
C {lab_pin.sym} -640 -120 0 0 {name=l2 sig_type=std_logic lab=d}
N -580 -90 -580 -70 {lab=da}
C {lab_pin.sym} -580 -70 3 0 {name=l3 sig_type=std_logic lab=da}
N -580 -120 -560 -120 {lab=vdd}
C {lab_pin.sym} -560 -120 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -600 -120 0 0 {name=Mp1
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
N -580 -30 -580 -10 {lab=da}
C {lab_pin.sym} -580 -30 1 0 {name=l5 sig_type=std_logic lab=da}
N -640 20 -620 20 {lab=d}
C {lab_pin.sym} -640 20 0 0 {name=l6 sig_type=std_logic lab=d}
N -580 50 -580 70 {lab=vss}
C {lab_pin.sym} -580 70 3 0 {name=l7 sig_type=std_logic lab=vss}
N -580 20 -560 20 {lab=vss}
C {lab_pin.sym} -560 20 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -600 20 0 0 {name=Mn1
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
N -400 -170 -400 -150 {lab=vdd}
C {lab_pin.sym} -400 -170 1 0 {name=l9 sig_type=std_logic lab=vdd}
N -460 -120 -440 -120 {lab=da}
C {lab_pin.sym} -460 -120 0 0 {name=l10 sig_type=std_logic lab=da}
N -400 -90 -400 -70 {lab=gp}
C {lab_pin.sym} -400 -70 3 0 {name=l11 sig_type=std_logic lab=gp}
N -400 -120 -380 -120 {lab=vdd}
C {lab_pin.sym} -380 -120 2 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -420 -120 0 0 {name=Mp2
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
N -400 -30 -400 -10 {lab=gp}
C {lab_pin.sym} -400 -30 1 0 {name=l13 sig_type=std_logic lab=gp}
N -460 20 -440 20 {lab=da}
C {lab_pin.sym} -460 20 0 0 {name=l14 sig_type=std_logic lab=da}
N -400 50 -400 70 {lab=vss}
C {lab_pin.sym} -400 70 3 0 {name=l15 sig_type=std_logic lab=vss}
N -400 20 -380 20 {lab=vss}
C {lab_pin.sym} -380 20 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -420 20 0 0 {name=Mn2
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
N -580 150 -580 170 {lab=d}
C {lab_pin.sym} -580 150 1 0 {name=l17 sig_type=std_logic lab=d}
N -640 200 -620 200 {lab=vss}
C {lab_pin.sym} -640 200 0 0 {name=l18 sig_type=std_logic lab=vss}
N -580 230 -580 250 {lab=dt}
C {lab_pin.sym} -580 250 3 0 {name=l19 sig_type=std_logic lab=dt}
N -580 200 -560 200 {lab=vdd}
C {lab_pin.sym} -560 200 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -600 200 0 0 {name=Mpt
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
N -580 290 -580 310 {lab=d}
C {lab_pin.sym} -580 290 1 0 {name=l21 sig_type=std_logic lab=d}
N -640 340 -620 340 {lab=vdd}
C {lab_pin.sym} -640 340 0 0 {name=l22 sig_type=std_logic lab=vdd}
N -580 370 -580 390 {lab=dt}
C {lab_pin.sym} -580 390 3 0 {name=l23 sig_type=std_logic lab=dt}
N -580 340 -560 340 {lab=vss}
C {lab_pin.sym} -560 340 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -600 340 0 0 {name=Mnt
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
N -400 150 -400 170 {lab=vdd}
C {lab_pin.sym} -400 150 1 0 {name=l25 sig_type=std_logic lab=vdd}
N -460 200 -440 200 {lab=dt}
C {lab_pin.sym} -460 200 0 0 {name=l26 sig_type=std_logic lab=dt}
N -400 230 -400 250 {lab=gn}
C {lab_pin.sym} -400 250 3 0 {name=l27 sig_type=std_logic lab=gn}
N -400 200 -380 200 {lab=vdd}
C {lab_pin.sym} -380 200 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -420 200 0 0 {name=Mp3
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
N -400 290 -400 310 {lab=gn}
C {lab_pin.sym} -400 290 1 0 {name=l29 sig_type=std_logic lab=gn}
N -460 340 -440 340 {lab=dt}
C {lab_pin.sym} -460 340 0 0 {name=l30 sig_type=std_logic lab=dt}
N -400 370 -400 390 {lab=vss}
C {lab_pin.sym} -400 390 3 0 {name=l31 sig_type=std_logic lab=vss}
N -400 340 -380 340 {lab=vss}
C {lab_pin.sym} -380 340 2 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -420 340 0 0 {name=Mn3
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
C {lab_pin.sym} 20 -170 1 0 {name=l33 sig_type=std_logic lab=outp}
N -40 -120 -20 -120 {lab=gp}
C {lab_pin.sym} -40 -120 0 0 {name=l34 sig_type=std_logic lab=gp}
N 20 -90 20 -70 {lab=com}
C {lab_pin.sym} 20 -70 3 0 {name=l35 sig_type=std_logic lab=com}
N 20 -120 40 -120 {lab=vss}
C {lab_pin.sym} 40 -120 2 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -120 0 0 {name=Msp
W=7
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
N 200 -170 200 -150 {lab=outn}
C {lab_pin.sym} 200 -170 1 0 {name=l37 sig_type=std_logic lab=outn}
N 140 -120 160 -120 {lab=gn}
C {lab_pin.sym} 140 -120 0 0 {name=l38 sig_type=std_logic lab=gn}
N 200 -90 200 -70 {lab=com}
C {lab_pin.sym} 200 -70 3 0 {name=l39 sig_type=std_logic lab=com}
N 200 -120 220 -120 {lab=vss}
C {lab_pin.sym} 220 -120 2 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 -120 0 0 {name=Msn
W=7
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
N 110 10 110 30 {lab=com}
C {lab_pin.sym} 110 10 1 0 {name=l41 sig_type=std_logic lab=com}
N 50 60 70 60 {lab=vcas}
C {lab_pin.sym} 50 60 0 0 {name=l42 sig_type=std_logic lab=vcas}
N 110 90 110 110 {lab=src}
C {lab_pin.sym} 110 110 3 0 {name=l43 sig_type=std_logic lab=src}
N 110 60 130 60 {lab=vss}
C {lab_pin.sym} 130 60 2 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 90 60 0 0 {name=Mcas
W=7
L=0.25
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
