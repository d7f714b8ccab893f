v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Brown-out comparator. Written by xschem/make_brownout_comp.py} -600 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M5
l=2.5u
w=12u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -270 0 1 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -330 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -120 0 0 {name=M1
l=0.5u
w=72u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 -90 0 1 {name=l5 sig_type=std_logic lab=n1a}
C {lab_pin.sym} -220 -120 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} -180 -150 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} -180 -120 0 1 {name=l8 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -120 0 0 {name=M2
l=0.5u
w=72u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -90 0 1 {name=l9 sig_type=std_logic lab=n1b}
C {lab_pin.sym} 180 -120 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 -150 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 -120 0 1 {name=l12 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 60 0 0 {name=M3
l=2u
w=3u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -380 30 0 1 {name=l13 sig_type=std_logic lab=n1a}
C {lab_pin.sym} -420 60 0 0 {name=l14 sig_type=std_logic lab=n1a}
C {lab_pin.sym} -380 90 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 60 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 60 0 0 {name=M8
l=2u
w=5u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 30 0 1 {name=l17 sig_type=std_logic lab=n1a}
C {lab_pin.sym} -220 60 0 0 {name=l18 sig_type=std_logic lab=n1b}
C {lab_pin.sym} -180 90 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 60 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M9
l=2u
w=5u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 1 {name=l21 sig_type=std_logic lab=n1b}
C {lab_pin.sym} 180 60 0 0 {name=l22 sig_type=std_logic lab=n1a}
C {lab_pin.sym} 220 90 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 60 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M4
l=2u
w=3u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 30 0 1 {name=l25 sig_type=std_logic lab=n1b}
C {lab_pin.sym} 380 60 0 0 {name=l26 sig_type=std_logic lab=n1b}
C {lab_pin.sym} 420 90 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 60 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M20
l=2.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -270 0 1 {name=l29 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 580 -300 0 0 {name=l30 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 620 -330 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -300 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M7
l=2.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -270 0 1 {name=l33 sig_type=std_logic lab=o2}
C {lab_pin.sym} 780 -300 0 0 {name=l34 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 820 -330 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -300 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=M19
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 30 0 1 {name=l37 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 580 60 0 0 {name=l38 sig_type=std_logic lab=n1a}
C {lab_pin.sym} 620 90 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 60 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=M6
l=2u
w=4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 30 0 1 {name=l41 sig_type=std_logic lab=o2}
C {lab_pin.sym} 780 60 0 0 {name=l42 sig_type=std_logic lab=n1b}
C {lab_pin.sym} 820 90 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 60 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=M21
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 30 0 1 {name=l45 sig_type=std_logic lab=o2}
C {lab_pin.sym} 980 60 0 0 {name=l46 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1020 90 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 60 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -120 0 0 {name=M11
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -90 0 1 {name=l49 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1180 -120 0 0 {name=l50 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1220 -150 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -120 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=M10
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 30 0 1 {name=l53 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1180 60 0 0 {name=l54 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1220 90 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 60 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -120 0 0 {name=M13
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -90 0 1 {name=l57 sig_type=std_logic lab=out}
C {lab_pin.sym} 1380 -120 0 0 {name=l58 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1420 -150 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -120 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 60 0 0 {name=M12
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 30 0 1 {name=l61 sig_type=std_logic lab=out}
C {lab_pin.sym} 1380 60 0 0 {name=l62 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1420 90 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 60 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1600 100 0 0 {name=RO
w=0.5u
l=44u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 70 0 1 {name=l65 sig_type=std_logic lab=out}
C {lab_pin.sym} 1600 130 0 1 {name=l66 sig_type=std_logic lab=vss}
C {beta_bias.sym} -400 -300 0 0 {name=xbias}
C {lab_pin.sym} -400 -360 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 -240 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 -300 0 1 {name=l69 sig_type=std_logic lab=pbias}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 200 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -40 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -600 0 0 0 {name=p4 lab=inn}
C {devices/opin.sym} 1600 0 0 1 {name=p5 lab=out}
