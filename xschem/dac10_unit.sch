v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -80 {lab=d}
N -60 0 -20 0 {lab=g}
N 20 30 20 80 {lab=vss}
N 20 0 60 0 {lab=vss}
N 60 0 60 50 {lab=vss}
N 20 50 60 50 {lab=vss}
C {iopin.sym} 20 -80 3 0 {name=p1 lab=d}
C {ipin.sym} -60 0 0 0 {name=p2 lab=g}
C {iopin.sym} 20 80 1 0 {name=p3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=7
L=0.5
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
