v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output of the comparator while its supply ramps up from rest or back from a dip, watching it. Written by xschem/brownout_comp/make_benches.py} -120 -300 0 0 0.4 0.4 {}
C {brownout_comp.sym} 400 0 0 0 {name=xdut}
C {capa.sym} 640 60 0 0 {name=Cload m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {vsource.sym} 40 -40 0 0 {name=Vsupply value="dc \{vdd\} pwl(0 0 300n \{vdd\})" savecurrent=false}
C {res.sym} 240 -100 0 0 {name=Rtop value=36.6667k footprint=1206 device=resistor m=1}
C {res.sym} 240 -40 0 0 {name=Rbottom value=13.75k footprint=1206 device=resistor m=1}
C {bsource.sym} 140 -160 0 0 {name=Bref VAR=V FUNC="min(0.3, 0.3*v(vdd))" m=1}
C {res.sym} 140 -40 0 0 {name=Rref value=1k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 400 -80 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 80 0 0 {name=l2 sig_type=std_logic lab=GND}
C {lab_pin.sym} 320 -40 0 0 {name=l3 sig_type=std_logic lab=inp}
C {lab_pin.sym} 320 40 0 0 {name=l4 sig_type=std_logic lab=inn}
C {lab_pin.sym} 480 0 0 1 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} 640 30 0 1 {name=l6 sig_type=std_logic lab=out}
C {lab_pin.sym} 640 90 0 1 {name=l7 sig_type=std_logic lab=GND}
C {lab_pin.sym} 40 -70 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 -10 0 0 {name=l9 sig_type=std_logic lab=GND}
C {lab_pin.sym} 240 -130 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 -70 0 0 {name=l11 sig_type=std_logic lab=inp}
C {lab_pin.sym} 240 -10 0 0 {name=l12 sig_type=std_logic lab=GND}
C {lab_pin.sym} 140 -190 0 0 {name=l13 sig_type=std_logic lab=ref}
C {lab_pin.sym} 140 -130 0 0 {name=l14 sig_type=std_logic lab=GND}
C {lab_pin.sym} 140 -70 0 0 {name=l15 sig_type=std_logic lab=ref}
C {lab_pin.sym} 140 -10 0 0 {name=l16 sig_type=std_logic lab=inn}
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
let top = @vsupply[dc]
let upper = 1.1 - (1.1 - top + 1m)*(top lt 1.101)
set top = $&top
set upper = $&upper
set worst = 0
set ramps = ( 300n 1u 3u 30u )
foreach run 1 2 3 4 5
  if $run eq 5
* down in 100 ns, held 5 us, back in 1 us to 0, 0.2 and 0.3 V, then in 10 us, after a first ramp
    alter @vsupply[pwl] = [ 0 0 1u $top 6u $top 6.1u 0 11.1u 0 12.1u $top 17.1u $top 17.2u 0.2 22.2u 0.2 23.2u $top 28.2u $top 28.3u 0.3 33.3u 0.3 34.3u $top 39.3u $top 39.4u 0 44.4u 0 54.4u $top 59.4u $top 59.5u 0.2 64.5u 0.2 74.5u $top 79.5u $top 79.6u 0.3 84.6u 0.3 94.6u $top 99.6u $top ]
    tran 1n 99.6u 0 5n
    set windows = 7
  else
* from rest to the top, and 2 us on
    set ramp = $ramps[$run]
    alter @vsupply[pwl] = [ 0 0 $ramp $top ]
    let stop = $ramp + 2u
    tran 1n $&stop 0 5n
    set windows = 1
  end
* At vdd = 0 the ratio divides by one instead.
  let ratio = v(out)/(v(vdd) + (v(vdd) lt 0.1))
  let window = 1
  while window le $windows
    meas tran low_s when v(vdd)=0.5 rise=$&window
    meas tran high_s when v(vdd)=$upper rise=$&window
    meas tran peak max ratio from=$&low_s to=$&high_s
    let was = $worst
    let now = was - (was - peak)*(peak gt was)
    set worst = $&now
    let window = window + 1
  end
end
let out_ratio = $worst
print out_ratio
.endc
"}
