v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -80 -300 0 -300 {}
N 0 -300 200 -300 {}
N 200 -300 600 -300 {}
N -80 200 0 200 {}
N 0 200 200 200 {}
N 200 200 400 200 {}
N 400 200 600 200 {}
N 0 -300 0 -240 {}
N 200 -300 200 -240 {}
N 40 -240 120 -240 {}
N 120 -240 160 -240 {}
N 120 -180 200 -180 {}
N 120 -240 120 -180 {}
N 200 -210 200 -180 {}
N 200 -180 200 -160 {}
N 200 -160 200 -120 {}
N 0 -210 0 -150 {}
N 0 -150 0 -120 {}
N 40 -90 80 -90 {}
N 80 -90 160 -90 {}
N 0 -150 80 -150 {}
N 80 -150 80 -90 {}
N 0 -90 0 200 {}
N 200 -90 280 -90 {}
N 200 -60 200 -20 {}
N 200 40 200 200 {}
N 200 -160 400 -160 {}
N 400 -160 400 -120 {}
N 400 -160 460 -160 {}
N 400 -90 400 200 {}
N 600 -300 600 -240 {}
N 540 -240 560 -240 {}
N 600 -210 600 -130 {}
N 600 -130 600 -60 {}
N 520 -130 600 -130 {}
N 520 -130 520 -90 {}
N 440 -90 520 -90 {}
N 540 -30 560 -30 {}
N 600 -30 600 200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -240 0 1 {name=M15
l=2.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -240 0 0 {name=M14
l=2.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -90 0 1 {name=M13
l=4.2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -90 0 0 {name=M12
l=4.2u
w=4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 200 10 0 0 {name=RB
w=0.5u
l=47.215u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -90 0 1 {name=M16
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -240 0 0 {name=M17
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -30 0 0 {name=M18
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/iopin.sym} -80 -300 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -80 200 0 1 {name=p2 lab=vss}
C {devices/opin.sym} 460 -160 0 0 {name=p3 lab=pbias}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l1 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 200 -40 0 0 {name=l2 sig_type=std_logic lab=rb_top}
C {devices/lab_pin.sym} 280 -90 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l4 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 540 -240 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l6 sig_type=std_logic lab=nbias}
