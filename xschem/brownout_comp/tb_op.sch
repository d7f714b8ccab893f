v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Supply current of the comparator in both output states. Written by xschem/brownout_comp/make_benches.py} -120 -300 0 0 0.4 0.4 {}
C {brownout_comp.sym} 400 0 0 0 {name=xdut}
C {capa.sym} 640 60 0 0 {name=Cload m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {vsource.sym} 40 -40 0 0 {name=Vsupply value="\{vdd\}" savecurrent=false}
C {vsource.sym} 140 -40 0 0 {name=Vinn value=0.3 savecurrent=false}
C {vsource.sym} 240 -40 0 0 {name=Vinp value="0.38" savecurrent=false}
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
* supply good, inp 80 mV above inn
op
let idd_good_ua = -i(vsupply)*1e6
set good_run = $curplot
* supply low, inp 80 mV below inn
alter vinp 0.22
op
let idd_good_ua = \{$good_run\}.idd_good_ua
let idd_low_ua = -i(vsupply)*1e6
let idd_ua = idd_good_ua - (idd_good_ua - idd_low_ua)*(idd_low_ua gt idd_good_ua)
print idd_good_ua
print idd_low_ua
print idd_ua
.endc
"}
