v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trip points of the comparator on a slow triangle at inp. Written by xschem/brownout_comp/make_benches.py} -120 -300 0 0 0.4 0.4 {}
C {brownout_comp.sym} 400 0 0 0 {name=xdut}
C {capa.sym} 640 60 0 0 {name=Cload m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {vsource.sym} 40 -40 0 0 {name=Vsupply value="\{vdd\}" savecurrent=false}
C {vsource.sym} 140 -40 0 0 {name=Vinn value=0.3 savecurrent=false}
C {vsource.sym} 240 -40 0 0 {name=Vinp value="pwl(0 0.22 20u 0.38 40u 0.22)" savecurrent=false}
C {lab_pin.sym} 400 -80 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 80 0 0 {name=l2 sig_type=std_logic lab=GND}
C {lab_pin.sym} 320 -40 0 0 {name=l3 sig_type=std_logic lab=inp}
C {lab_pin.sym} 320 40 0 0 {name=l4 sig_type=std_logic lab=inn}
C {lab_pin.sym} 480 0 0 1 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} 640 30 0 1 {name=l6 sig_type=std_logic lab=out}
C {lab_pin.sym} 640 90 0 1 {name=l7 sig_type=std_logic lab=GND}
C {lab_pin.sym} 40 -70 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 -10 0 0 {name=l9 sig_type=std_logic lab=GND}
C {lab_pin.sym} 140 -70 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 140 -10 0 0 {name=l11 sig_type=std_logic lab=GND}
C {lab_pin.sym} 240 -70 0 0 {name=l12 sig_type=std_logic lab=inp}
C {lab_pin.sym} 240 -10 0 0 {name=l13 sig_type=std_logic lab=GND}
C {code_shown.sym} -120 220 0 0 {name=MODELS only_toplevel=true
value="* models and supply for runs outside signoff, which sets its own
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
"}
C {code_shown.sym} 400 220 0 0 {name=MEASURE only_toplevel=true
value=".control
tran 10n 40u 0 10n
let half = 0.5*v(vdd)[0]
let input_mv = (v(inp) - v(inn))*1e3
meas tran trip_rise_mv find input_mv when v(out)=$&half rise=1
meas tran trip_fall_mv find input_mv when v(out)=$&half fall=1
* the first stage flips where n1a and n1b cross
let first_stage = v(xdut.n1a) - v(xdut.n1b)
meas tran flip_rise_mv find input_mv when first_stage=0 rise=1
meas tran flip_fall_mv find input_mv when first_stage=0 fall=1
* figures only from the measures, so a failed one is an error
let hyst_mv = trip_rise_mv - trip_fall_mv
let center_mv = (trip_rise_mv + trip_fall_mv)/2
let follow_rise = abs(trip_rise_mv - flip_rise_mv)
let follow_fall = abs(trip_fall_mv - flip_fall_mv)
let follow_mv = follow_rise - (follow_rise - follow_fall)*(follow_fall gt follow_rise)
print hyst_mv
print center_mv
print follow_mv
.endc
"}
