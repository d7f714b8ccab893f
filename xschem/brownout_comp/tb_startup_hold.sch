v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up of the comparator from its zero-current state at full supply. Written by xschem/brownout_comp/make_benches.py} -120 -300 0 0 0.4 0.4 {}
C {brownout_comp.sym} 400 0 0 0 {name=xdut}
C {capa.sym} 640 60 0 0 {name=Cload m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {vsource.sym} 40 -40 0 0 {name=Vsupply value="\{vdd\}" savecurrent=false}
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
C {code_shown.sym} -120 380 0 0 {name=HOLD only_toplevel=true
value="* The bias cell starts in its zero-current state with vdd already up, so only a
* start-up branch that senses the DC state can start it. ngspice rejects an
* expression here, so the value of vdd is written out.
.ic v(xdut.pbias)=1.2 v(xdut.xbias.nbias)=0
.option method=gear
"}
C {code_shown.sym} 400 220 0 0 {name=MEASURE only_toplevel=true
value=".control
tran 10n 20u 0 10n
let idd_ua = -i(vsupply)*1e6
meas tran end_ua find idd_ua at=20u
meas tran out_end find v(out) at=20u
* An output that does not end high divides by zero, which voids the run.
let high = out_end gt 0.9*v(vdd)[0]
let idd_end_ua = end_ua/high
print idd_end_ua
.endc
"}
