v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=iref}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=ref_d}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vg}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vcas}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vcasf}
N 20 -230 20 -250 {lab=iref}
C {lab_pin.sym} 20 -250 1 0 {name=l1 sig_type=std_logic lab=iref}
N -20 -200 -40 -200 {lab=vcas}
C {lab_pin.sym} -40 -200 0 0 {name=l2 sig_type=std_logic lab=vcas}
N 20 -170 20 -150 {lab=ref_d}
C {lab_pin.sym} 20 -150 3 0 {name=l3 sig_type=std_logic lab=ref_d}
N 20 -200 40 -200 {lab=vss}
C {lab_pin.sym} 40 -200 2 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=Mrc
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
N 200 -230 200 -250 {lab=iref}
C {lab_pin.sym} 200 -250 1 0 {name=l5 sig_type=std_logic lab=iref}
N 200 -170 200 -150 {lab=vg}
C {lab_pin.sym} 200 -150 3 0 {name=l6 sig_type=std_logic lab=vg}
N 180 -200 160 -200 {lab=vss}
C {lab_pin.sym} 160 -200 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -200 0 0 {name=Rg
L=31.85
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 420 -230 420 -250 {lab=pg}
C {lab_pin.sym} 420 -250 1 0 {name=l8 sig_type=std_logic lab=pg}
N 380 -200 360 -200 {lab=vg}
C {lab_pin.sym} 360 -200 0 0 {name=l9 sig_type=std_logic lab=vg}
N 420 -170 420 -150 {lab=vss}
C {lab_pin.sym} 420 -150 3 0 {name=l10 sig_type=std_logic lab=vss}
N 420 -200 440 -200 {lab=vss}
C {lab_pin.sym} 440 -200 2 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=Mm
W=56
L=1
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 620 -230 620 -250 {lab=vdd}
C {lab_pin.sym} 620 -250 1 0 {name=l12 sig_type=std_logic lab=vdd}
N 580 -200 560 -200 {lab=pg}
C {lab_pin.sym} 560 -200 0 0 {name=l13 sig_type=std_logic lab=pg}
N 620 -170 620 -150 {lab=pg}
C {lab_pin.sym} 620 -150 3 0 {name=l14 sig_type=std_logic lab=pg}
N 620 -200 640 -200 {lab=vdd}
C {lab_pin.sym} 640 -200 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=Mpd
W=14
L=1
nf=2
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
N 820 -230 820 -250 {lab=vdd}
C {lab_pin.sym} 820 -250 1 0 {name=l16 sig_type=std_logic lab=vdd}
N 780 -200 760 -200 {lab=pg}
C {lab_pin.sym} 760 -200 0 0 {name=l17 sig_type=std_logic lab=pg}
N 820 -170 820 -150 {lab=vcas}
C {lab_pin.sym} 820 -150 3 0 {name=l18 sig_type=std_logic lab=vcas}
N 820 -200 840 -200 {lab=vdd}
C {lab_pin.sym} 840 -200 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=Mpm
W=14
L=1
nf=2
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
N 20 -30 20 -50 {lab=vcas}
C {lab_pin.sym} 20 -50 1 0 {name=l20 sig_type=std_logic lab=vcas}
N -20 0 -40 0 {lab=vcas}
C {lab_pin.sym} -40 0 0 0 {name=l21 sig_type=std_logic lab=vcas}
N 20 30 20 50 {lab=vss}
C {lab_pin.sym} 20 50 3 0 {name=l22 sig_type=std_logic lab=vss}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 40 0 2 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Md
W=1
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
N 200 -30 200 -50 {lab=vcas}
C {lab_pin.sym} 200 -50 1 0 {name=l24 sig_type=std_logic lab=vcas}
N 200 30 200 50 {lab=vcasf}
C {lab_pin.sym} 200 50 3 0 {name=l25 sig_type=std_logic lab=vcasf}
N 180 0 160 0 {lab=vss}
C {lab_pin.sym} 160 0 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 0 0 0 {name=Rc
L=292.95
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 420 -30 420 -50 {lab=vss}
C {lab_pin.sym} 420 -50 1 0 {name=l27 sig_type=std_logic lab=vss}
N 380 0 360 0 {lab=vcasf}
C {lab_pin.sym} 360 0 0 0 {name=l28 sig_type=std_logic lab=vcasf}
N 420 30 420 50 {lab=vss}
C {lab_pin.sym} 420 50 3 0 {name=l29 sig_type=std_logic lab=vss}
N 420 0 440 0 {lab=vss}
C {lab_pin.sym} 440 0 2 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mcap
W=504
L=8
nf=72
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
