v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up of the comparator on a supply ramp, with inp a quarter of vdd. Written by xschem/brownout_comp/make_benches.py} -120 -300 0 0 0.4 0.4 {}
C {brownout_comp.sym} 400 0 0 0 {name=xdut}
C {capa.sym} 640 60 0 0 {name=Cload m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {vsource.sym} 40 -40 0 0 {name=Vsupply value="pwl(0 0 1u \{vdd\})" savecurrent=false}
C {vsource.sym} 140 -40 0 0 {name=Vinn value=0.25 savecurrent=false}
C {vcvs.sym} 240 -40 0 0 {name=Einp value=0.25}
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
C {lab_pin.sym} 200 -60 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -20 0 0 {name=l15 sig_type=std_logic lab=GND}
C {code_shown.sym} -120 220 0 0 {name=MODELS only_toplevel=true
value="* models and supply for runs outside signoff, which sets its own
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
"}
C {code_shown.sym} -120 380 0 0 {name=GEAR only_toplevel=true
value=".option method=gear
"}
C {code_shown.sym} 400 220 0 0 {name=MEASURE only_toplevel=true
value=".control
tran 10n 20u 0 10n
let idd_ua = -i(vsupply)*1e6
meas tran end_ua find idd_ua at=20u
meas tran out_end find v(out) at=20u
meas tran supply_end find v(vdd) at=20u
* distance outside the band of 10 percent around the end value
* The edge of the band counts as outside and the last point as inside, by 1 aA,
* so a current that ends at zero settles only at the end of the run.
let last = vector(length(time)) ge length(time) - 1
let outside = abs(idd_ua - end_ua) - 0.1*abs(end_ua) + 1e-12 - 2e-12*last
meas tran settle_s when outside=0 cross=last
* An output that does not end high divides by zero, which voids the run.
let high = out_end gt 0.9*supply_end
let settle_us = settle_s*1e6/high
let idd_end_ua = end_ua/high
print settle_us
print idd_end_ua
.endc
"}
