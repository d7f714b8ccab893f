# The second pole and the zero of the loop bench

The loop bench prints `p2_mhz`, the second pole of the loop gain, beside its dc gain, GBW and phase margin. It also prints the damping of that pole where the second and third poles form a complex pair, the zero of Rz and the phase that the zero gives back at the crossing. No row holds p2. `naspole report` sets these figures beside the sizing's predictions at every corner.

## Figures

| figure | meaning |
|---|---|
| `p2_mhz` | the second pole in MHz, or the natural frequency of the pair where the second and third poles are complex |
| `p2_pair` | 1 where p2 is such a pair, 0 where it is a real pole |
| `p2_damping` | the pair's damping, printed only where `p2_pair` is 1 |
| `zero_mhz` | the zero of least magnitude as a root in MHz, negative in the left half plane |
| `zero_lead_deg` | the zero's phase at the crossing, atan(GBW / -zero) |
| `fit_order`, `fit_error` | the order of the fit and its largest relative error over the sweep |

The bench also prints a line that says whether p2 is a pair or a real pole.

## Method

The deck writes the loop gain T that it already computes from Tian's probe, 1 Hz to 10 GHz at 100 points a decade, into `loop_gain.txt`. The bench's post in `signoff/miller_ota.toml` runs `python -m naspole.loop_fit` on that file. It fits T with the relaxed vector fitting of Gustavsen ("Improving the pole relocating properties of vector fitting", IEEE Transactions on Power Delivery, 2006), which refines the vector fitting of Gustavsen and Semlyen (same journal, 1999). The fit starts from lightly damped pairs spread evenly over the sweep, relocates its poles 30 times, weights each frequency by 1/|T|, and takes the least order that holds T within 0.1 percent at every frequency, up to order 20.

We name p2 and the zero from the fit's poles and zeros by the rules of `naspole.poles`, which the prediction model uses too. Poles and zeros above the sweep's 10 GHz are left out, and so is any pole with a zero within 0.1 percent of it, because such a pair carries no weight in the fit. A real pole with a zero within 5 percent of it is a doublet and drops out with that zero. In this OTA the bias line `pbias` (1.4 MHz at tt) and the bias cell's node `nbias` (55 MHz at tt in the model) give such doublets. p2 is then the second pole by magnitude.

The fit of one order more must name the same p2, as a pair or as a real pole, and the same zero, each within 1 percent. Where it does not, the post leaves that figure out and prints a note saying so, and where no order holds 0.1 percent it leaves out both. `naspole report` then refuses the run, because a predicted figure was not measured. The post exits 1 only where `loop_gain.txt` is missing or garbled, which voids the loop bench's run at that corner.

We chose the fit for these reasons.

- The bench already computes T, so the fit needs no second circuit and runs at every corner on the RC-extracted netlist, whose hundreds of nodes rule out an analysis that runs once for each node.
- Tian's probe loads `out` with the whole input of the OTA, as the closed loop does, so the poles of T are those of the loop that the phase margin describes. This is the second pole of *Electronics II, Unit 5: Multistage Amplifiers*, section "Two-stage operational amplifier: frequency response".
- A fit of the whole sweep keeps the dominant pole, the doublets and the higher poles apart, where the textbook reading of p2 from the phase at the crossing folds the zero and every higher pole into one number.
- The least order that holds 0.1 percent adds no pole that the response lacks. On the extracted netlist every corner of the CI run needed order 8, with errors of 3.5e-5 to 1.2e-4.

The fit is linear least squares with fixed starting poles and a fixed count of iterations, so the same response gives the same figures. `tests/test_loop_fit.py` recovers known pairs, real poles in either order and zeros of both signs from rational loop gains, leaves out a figure that one order more names otherwise, and refuses a missing or garbled response.

### Why the relaxed form and the check of one order more

The first version used the original relocation without the check. Two CI runs of the same design (at commits 7fce130 and e7b4781) extracted the layout with its wire pieces named in another order, so their loop gains differ in the tenth digit. On one of them the original relocation left order 8 at 1 percent, reached 0.1 percent only at order 10 with a spurious pair near 2 Hz, and named that pair p2. The report caught it as a miss at tt, so `make test` failed. The relaxed form gave order 8 and the same figures to five digits on the loop responses of three CI runs at every corner.

The check of one order more matters in the cc_halved fault's copy. With Cc halved the zero of Rz moves up to 51 to 86 MHz, beside the pair of p2 at 67 to 89 MHz, and fits of two orders put it 1.6 to 24 percent apart at 9 of the 11 corners. The post leaves the zero out there and keeps p2, which both orders name within 0.5 percent. These figures come from the post's notes in the cc_halved copy of the CI run at commit bb454d6.

## Check against a pole-zero analysis

ngspice's `.pz` does not serve this netlist. On the OTA's schematic netlist at tt, held open at `inn`, it stopped at its iteration limit ("Pole-zero iteration limit reached; giving up after 273 trials") and printed poles at its own starting values, some in the right half plane. On a lone common-source stage of the kit's nmos it gave sensible poles, and ngspice then stopped with an internal error at the next analysis.

So `naspole.pole_zero` takes the poles from ngspice's own small-signal matrices. The deck holds `inn` at the follower's DC level from the op bench, through 1 MOhm from a source, and loads `out` with 2 pF. One AC run for each node drives a unit current into that node, and the node voltages are a column of the impedance matrix Z. Then Y = Z^-1 = G + jwC, so G and C follow, and the poles and zeros of `out` over `inn` come from the generalized eigenvalues, with `out` loaded by the capacitance at `inn`. This is done at 1 MHz and at 100 MHz, and both must name the same p2 and zero within 1 percent. `tests/test_pole_zero.py` holds the method to the closed-form poles and zero of a small two-stage network.

`tests/test_loop.py` runs both methods at tt on the schematic netlist and holds p2, its damping and the zero within 10 percent of each other. One run of that test's steps on the committed sizing record gave these figures.

| figure | fit of the loop bench | pole-zero analysis | prediction at tt |
|---|---|---|---|
| p2 | 84.57 MHz, a pair | 82.14 MHz, a pair | 82.26 MHz, a pair |
| damping | 0.582 | 0.590 | 0.590 |
| zero | -32.05 MHz | -32.05 MHz | -32.06 MHz |
| fit | order 6, error 2.1e-4 | | |

The analysis loads `out` with the whole capacitance at `inn`, as the model does, and gives p2 2.9 percent under the probe. On the record before the resize of attempt 4 in `doc/sizing.md`, the same matrices gave 76.42 MHz with that load and 81.78 MHz without it, and the probe's 78.58 MHz lay between. We take that to mean that the tail follows `inn` and M1's gate loads `out` with less than its whole capacitance. A factor of 2 in p2, or a zero of the wrong sign, fails the test.

## The doublet rule at ss 125 degC

In the first report the model's p2 at ss 125 degC with typical passives read 32.45 MHz, a real pole, against the bench's pair at 69.1 MHz. The model's network there has the `nbias` doublet's pole at -32.45 MHz, and its zero has met the zero of Rz, so the two zeros form a pair at -32.27 plus or minus j0.50 MHz. The old rule dropped a pole only with a real zero, so the pole stayed and was named p2. The rule now takes any zero within 5 percent of a real pole, the nearer member of such a pair, and the other member stands for the zero of Rz. The record's p2 at that point became a pair at 68.92 MHz with damping 0.612, and `tests/test_predict.py` holds the rule to a pair just inside and just past 5 percent. No other grid point changed.
