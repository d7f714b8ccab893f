v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -460 -300 20 -300 {}
N 20 -300 900 -300 {}
N -460 100 -400 100 {}
N -400 100 -80 100 {}
N -80 100 120 100 {}
N 120 100 900 100 {}
N -400 -180 -400 100 {}
N -320 -240 -20 -240 {}
N 840 -240 860 -240 {}
N 20 -300 20 -240 {}
N 20 -210 20 -180 {}
N -80 -180 20 -180 {}
N 20 -180 120 -180 {}
N -80 -180 -80 -120 {}
N 120 -180 120 -120 {}
N -180 -120 -120 -120 {}
N 160 -120 200 -120 {}
N -80 -90 -80 -60 {}
N -80 -60 -80 -30 {}
N -80 -60 -20 -60 {}
N -20 -60 -20 0 {}
N -40 0 -20 0 {}
N -20 0 80 0 {}
N 120 -90 120 -60 {}
N 120 -60 120 -30 {}
N 120 -60 500 -60 {}
N 500 -60 840 -60 {}
N 840 -60 840 0 {}
N 840 0 860 0 {}
N -80 0 -80 100 {}
N 120 0 120 100 {}
N 500 -140 500 -60 {}
N 500 -200 640 -200 {}
N 640 -140 900 -140 {}
N 900 -300 900 -240 {}
N 900 -210 900 -140 {}
N 900 -140 900 -120 {}
N 900 -120 900 -30 {}
N 900 -120 980 -120 {}
N 900 0 900 100 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -120 0 0 {name=M1
l=0.5u
w=70u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -120 0 1 {name=M2
l=0.5u
w=70u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 0 0 1 {name=M3
l=1u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M4
l=1u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=M5
l=2.5u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=M6
l=1u
w=54u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -240 0 0 {name=M7
l=2.5u
w=72u
ng=18
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 500 -170 0 0 {name=Cc
model=cap_cmim
w=26.78u
l=26.78u
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 640 -170 0 0 {name=Rz
w=0.5u
l=5.295u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {beta_bias.sym} -400 -240 0 0 {name=xbias}
C {devices/iopin.sym} -460 -300 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -460 100 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 200 -120 0 1 {name=p3 lab=inp}
C {devices/ipin.sym} -180 -120 0 0 {name=p4 lab=inn}
C {devices/opin.sym} 980 -120 0 0 {name=p5 lab=out}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 -60 0 1 {name=l2 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 700 -60 0 0 {name=l3 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 560 -200 0 1 {name=l4 sig_type=std_logic lab=cap_top}
C {devices/lab_pin.sym} -200 -240 0 0 {name=l5 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 840 -240 0 0 {name=l6 sig_type=std_logic lab=pbias}
