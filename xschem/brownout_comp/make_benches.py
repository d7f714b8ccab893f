"""Writes the comparator's testbenches tb_*.sch in this folder, each with its sources and its measures."""
from pathlib import Path

HERE = Path(__file__).resolve().parent

MODELS = """* models and supply for runs outside signoff, which sets its own
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
"""

# The triangle of the hyst bench, from 80 mV below inn to 80 mV above and back, 20 us each way.
TRIANGLE = "pwl(0 0.22 20u 0.38 40u 0.22)"

TRIP_POINTS = """\
let half = 0.5*v(vdd)[0]
let input_mv = (v(inp) - v(inn))*1e3
meas tran trip_rise_mv find input_mv when v(out)=$&half rise=1
meas tran trip_fall_mv find input_mv when v(out)=$&half fall=1
"""

# The start-up benches' run, its supply current at the end and the output there.
START = """\
.control
tran 10n 20u 0 10n
let idd_ua = -i(vsupply)*1e6
meas tran end_ua find idd_ua at=20u
meas tran out_end find v(out) at=20u
"""

# The supply monitor's ramps from rest and its dips from the top, with the figure out/vdd read where vdd
# rises between 0.5 V and 1.1 V, or 1 mV under the top at 1.08 V. Every window is a failed measure where
# the supply does not pass it. Steps of at most 5 ns take about half the time of 2 ns and still
# resolve the pulses of 11 ns and longer that this bench was written for.
POWER_UP = """\
.control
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
"""

BENCHES = {
    "op": {
        "title": "Supply current of the comparator in both output states",
        "inp": "0.38",
        "measure": """\
.control
* supply good, inp 80 mV above inn
op
let idd_good_ua = -i(vsupply)*1e6
set good_run = $curplot
* supply low, inp 80 mV below inn
alter vinp 0.22
op
let idd_good_ua = {$good_run}.idd_good_ua
let idd_low_ua = -i(vsupply)*1e6
let idd_ua = idd_good_ua - (idd_good_ua - idd_low_ua)*(idd_low_ua gt idd_good_ua)
print idd_good_ua
print idd_low_ua
print idd_ua
.endc
""",
    },
    "hyst": {
        "title": "Trip points of the comparator on a slow triangle at inp",
        "inp": TRIANGLE,
        "measure": """\
.control
tran 10n 40u 0 10n
""" + TRIP_POINTS + """\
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
""",
    },
    "delay": {
        "title": "Delay of the comparator for 20 mV of overdrive past each trip point of its own corner",
        "inp": TRIANGLE,
        "measure": """\
.control
* trip points at this corner
tran 10n 40u 0 10n
""" + TRIP_POINTS + """\
* The levels go into variables, since the vectors stay behind in this run's plot.
let below = 0.3 + (trip_fall_mv - 20)/1e3
let above = 0.3 + (trip_rise_mv + 20)/1e3
let fall_at = 0.3 + trip_fall_mv/1e3
let rise_at = 0.3 + trip_rise_mv/1e3
set below = $&below
set above = $&above
set fall_at = $&fall_at
set rise_at = $&rise_at
set half = $&half
* steps of 1 ns from 80 mV above inn past the lower trip point, and back past the upper one
alter @vinp[pwl] = [ 0 0.38 200n 0.38 201n $below 600n $below 601n $above 1u $above ]
tran 0.2n 1u 0 0.2n
meas tran input_fall_s when v(inp)=$fall_at fall=1 from=200n to=202n
meas tran output_fall_s when v(out)=$half fall=1 from=200n to=600n
meas tran input_rise_s when v(inp)=$rise_at rise=1 from=600n to=602n
meas tran output_rise_s when v(out)=$half rise=1 from=600n to=1u
* settled output before the first step and after each
meas tran high_before find v(out) at=199n
meas tran low_after find v(out) at=599n
meas tran high_after find v(out) at=999n
let supply = v(vdd)[0]
let error_before = abs(high_before - supply)
let error_low = abs(low_after)
let error_high = abs(high_after - supply)
let error_first = error_before - (error_before - error_low)*(error_low gt error_before)
let worst_error = error_first - (error_first - error_high)*(error_high gt error_first)
let level_error_mv = worst_error*1e3
let tpd_fall_ns = (output_fall_s - input_fall_s)*1e9
let tpd_rise_ns = (output_rise_s - input_rise_s)*1e9
print tpd_fall_ns
print tpd_rise_ns
print level_error_mv
.endc
""",
    },
    "startup": {
        "title": "Start-up of the comparator on a supply ramp, with inp a quarter of vdd",
        "supply": "pwl(0 0 1u \\{vdd\\})",
        "divider": True,
        "gear": True,
        "measure": START + """\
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
""",
    },
    "power_up": {
        "title": "Output of the comparator while its supply ramps up from rest or back from a dip, watching it",
        "supply": "dc \\{vdd\\} pwl(0 0 300n \\{vdd\\})",
        "monitor": True,
        "gear": True,
        "measure": POWER_UP,
    },
    "startup_hold": {
        "title": "Start-up of the comparator from its zero-current state at full supply",
        "divider": True,
        "hold": True,
        "measure": START + """\
* An output that does not end high divides by zero, which voids the run.
let high = out_end gt 0.9*v(vdd)[0]
let idd_end_ua = end_ua/high
print idd_end_ua
.endc
""",
    },
}

# Once out switches, trapezoidal integration rings in the supply current from step to step, which
# reads as a late settling at 1.08 V, so the start-up benches integrate with gear.
GEAR = """.option method=gear
"""

HOLD = """* The bias cell starts in its zero-current state with vdd already up, so only a
* start-up branch that senses the DC state can start it. ngspice rejects an
* expression here, so the value of vdd is written out.
.ic v(xdut.pbias)=1.2 v(xdut.xbias.nbias)=0
.option method=gear
"""


def code(name, x, y, text):
    text = text.replace("{", "\\{").replace("}", "\\}")
    return f'C {{code_shown.sym}} {x} {y} 0 0 {{name={name} only_toplevel=true\nvalue="{text}"}}'


def bench(title, measure, inp=None, supply="\\{vdd\\}", divider=False, monitor=False, hold=False, gear=False):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{title}. Written by xschem/brownout_comp/make_benches.py}} -120 -300 0 0 0.4 0.4 {{}}",
             "C {brownout_comp.sym} 400 0 0 0 {name=xdut}"]
    labels = [(400, -80, "vdd", 0), (400, 80, "GND", 0), (320, -40, "inp", 0), (320, 40, "inn", 0),
              (480, 0, "out", 1), (640, 30, "out", 1), (640, 90, "GND", 1),
              (40, -70, "vdd", 0), (40, -10, "GND", 0), (140, -70, "inn", 0), (140, -10, "GND", 0),
              (240, -70, "inp", 0), (240, -10, "GND", 0)]
    lines += [f"C {{capa.sym}} 640 60 0 0 {{name=Cload m=1 value=50f footprint=1206 device=\"ceramic capacitor\"}}",
              f"C {{vsource.sym}} 40 -40 0 0 {{name=Vsupply value=\"{supply}\" savecurrent=false}}"]
    if divider:
        lines += ["C {vsource.sym} 140 -40 0 0 {name=Vinn value=0.25 savecurrent=false}",
                  "C {vcvs.sym} 240 -40 0 0 {name=Einp value=0.25}"]
        labels += [(200, -60, "vdd", 0), (200, -20, "GND", 0)]
    elif monitor:
        # inp at 0.3/1.1 of vdd with 10 kohm behind it, inn at min(0.3 V, 0.3 vdd) through 1 kohm
        lines += ["C {res.sym} 240 -100 0 0 {name=Rtop value=36.6667k footprint=1206 device=resistor m=1}",
                  "C {res.sym} 240 -40 0 0 {name=Rbottom value=13.75k footprint=1206 device=resistor m=1}",
                  "C {bsource.sym} 140 -160 0 0 {name=Bref VAR=V FUNC=\"min(0.3, 0.3*v(vdd))\" m=1}",
                  "C {res.sym} 140 -40 0 0 {name=Rref value=1k footprint=1206 device=resistor m=1}"]
        labels = [label for label in labels if label[0] not in (140, 240)]
        labels += [(240, -130, "vdd", 0), (240, -70, "inp", 0), (240, -10, "GND", 0), (140, -190, "ref", 0),
                   (140, -130, "GND", 0), (140, -70, "ref", 0), (140, -10, "inn", 0)]
    else:
        lines += ["C {vsource.sym} 140 -40 0 0 {name=Vinn value=0.3 savecurrent=false}",
                  f"C {{vsource.sym}} 240 -40 0 0 {{name=Vinp value=\"{inp}\" savecurrent=false}}"]
    lines += [f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{number} sig_type=std_logic lab={net}}}"
              for number, (x, y, net, flip) in enumerate(labels, 1)]
    lines.append(code("MODELS", -120, 220, MODELS))
    if hold:
        lines.append(code("HOLD", -120, 380, HOLD))
    elif gear:
        lines.append(code("GEAR", -120, 380, GEAR))
    lines.append(code("MEASURE", 400, 220, measure))
    return "\n".join(lines) + "\n"


def main(folder=HERE):
    for name, parts in BENCHES.items():
        (folder / f"tb_{name}.sch").write_text(bench(**parts))


if __name__ == "__main__":
    main()
