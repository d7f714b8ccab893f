# Offset sigma after extraction

DR12 of the design review asks why the offset sigma that signoff measures on the extracted netlist reads 1.24 to 1.33 times what the schematic netlist and the Pelgrom method give. This note gives the cause and a formula for what signoff measures.

## Finding

The gap is sampling, not the extraction. The CI figures are 40-sample sigmas with fixed seeds 1 to 40, and the schematic and the extracted netlist draw their random numbers for different device lists. For the extracted list those 40 seeds happen to draw the mirror thresholds about 17 percent wide, and for the schematic list about 8 percent narrow. The seeds are the same at every temperature, so the -40, 27 and 125 degC figures all read high together and are not three independent results.

With 2000 samples the schematic reads 1.221 mV and the extracted netlist 1.161 mV at 27 degC. From the model's own terms, splitting each device into its fingers lowers the expected sigma by 0.5 percent, from 1.200 to 1.194 mV. The pre_layout switch, the explicit junction areas and the wiring resistors of the extraction leave the sigma unchanged.

The 1.18 mV of the Pelgrom method equals the threshold terms alone. The current factor, width and length terms of the kit's mismatch library bring the expectation to 1.20 mV on the schematic and 1.19 mV on the extracted netlist.

## Runs

All runs are at tt and 27 degC unless the row says otherwise. The interval is the 95 percent chi-square interval of a sample standard deviation, which is what signoff reports. Scratch runs of our own used one thread each and the kit's libraries with the mismatch sections, with the same deck header and seeds as signoff, from a scratch folder outside the repository.

| run | netlist | samples | seeds | sigma (mV) | 95 percent interval (mV) |
|---|---|---|---|---|---|
| CI run, the last one | extracted | 40 | 1 to 40 | 1.398 | 1.145 to 1.795 |
| same, at -40 degC | extracted | 40 | 1 to 40 | 1.457 | 1.194 to 1.871 |
| same, at 125 degC | extracted | 40 | 1 to 40 | 1.290 | 1.057 to 1.656 |
| scratch run A, first 40 samples | schematic | 40 | 1 to 40 | 1.098 | 0.899 to 1.410 |
| scratch run A | schematic | 300 | 1 to 300 | 1.174 | 1.087 to 1.276 |
| scratch run B | extracted | 300 | 1 to 300 | 1.237 | 1.145 to 1.344 |
| scratch run C | schematic | 2000 | 1 to 2000 | 1.221 | 1.184 to 1.260 |
| scratch run D | schematic with pre_layout=0 | 300 | 1 to 300 | 1.174 | 1.087 to 1.276 |
| scratch run E | schematic, M1 to M7 split into fingers | 2000 | 1 to 2000 | 1.182 | 1.146 to 1.220 |
| scratch run F | schematic, every MOS device split into fingers | 2000 | 1 to 2000 | 1.182 | 1.146 to 1.220 |
| scratch run G | extracted, from the CI run | 2000 | 1 to 2000 | 1.161 | 1.126 to 1.198 |
| scratch run H | extracted, wiring resistors shorted | 2000 | 1 to 2000 | 1.161 | 1.126 to 1.198 |

The commands were these.

- A is `signoff sim signoff/miller_ota.toml offset --samples 300 --at temp=27 --schematic -j 3 --out OUT` and B the same without `--schematic`, run from the project root with a scratch folder as OUT.
- C to H are `python3 tools/mc.py VARIANT 2000 27 3` (300 for D), where VARIANT is sch, sch_pl0, sch_split, sch_splitall, ext and ext_short. Each seed is one ngspice run of the offset bench's deck on a netlist in `nets/`, written by `python3 tools/variants.py`.

The split netlists have one instance per finger with the finger's width, ng=1 and no m, as the extraction writes them. The shorted netlist merges the nets that the extraction's wiring resistors join.

Several runs share their draws sample by sample, and those pairs tell us more than the intervals do. Run C reproduces run A seed by seed exactly, and run G reproduces the CI run and run B to within 13 nV. Run D differs from run C by at most 1.5 uV in any of its 300 samples, so pre_layout=0 has no effect on the offset. Run H differs from run G by a constant 15 uV with a spread of 0.6 uV, so the wiring moves only the mean. Run F follows run E to a spread of 6.6 uV, so the bias cell's fingers do not matter.

The unpaired runs still differ. Runs C and G put the extracted to schematic ratio at 0.95, with 0.91 to 0.99 as its interval, which does not take in the 0.995 that the model gives. The next runs show that this too is the draw of the seeds.

## Sensitivities

To take sampling out, we replaced the kit's random draws by fixed offsets of one model sigma, one parameter of one instance at a time, and took central differences of the offset. This scratch run is `python3 tools/sens.py VARIANT TEMP`. It uses a copy of the kit's lv MOS subcircuits in which each agauss draw is replaced by an instance parameter, with the typical parameters of the kit's mismatch section. Summing the squared changes gives the expected sigma of the linearised circuit.

| netlist | -40 degC (mV) | 27 degC (mV) | 125 degC (mV) |
|---|---|---|---|
| schematic | 1.242 | 1.200 | 1.127 |
| schematic split into fingers | | 1.194 | |
| extracted | 1.240 | 1.194 | 1.112 |

We checked the linearisation against the Monte Carlo itself. In a second pass of runs C and G (`python3 tools/mcp.py sch 2000 27 3` and the same for ext) every seed also prints the delvto, factuo, w and l that the kit drew for each instance. Weighting those draws with the sensitivities predicts each sample's offset to within 3.5 uV (schematic) and 6.7 uV (extracted) in standard deviation, with `python3 tools/check.py`. So the linear sum is the circuit, and the 1.221 and 1.161 mV of runs C and G are the draws. Those 2000 draws give 1.8 percent above the expectation for the schematic and 2.8 percent below it for the extracted netlist.

The same replay of seeds 1 to 40 on the extracted netlist gives 1.457, 1.398 and 1.290 mV at -40, 27 and 125 degC, the CI figures to the third decimal. Split by device, the 40 seeds give the mirror 1.238 mV of threshold spread against an expected 1.055 mV, which is the 17 percent. The pair's draws are near their expectation.

A resized copy of the extracted netlist (the pair fingers 10 um wide, the mirror fingers 4 by 2.5 um) drew the same normalised values for the same seeds. The draws follow the seed and the order of the instances, not the sizes.

## Model terms

The kit's mismatch library varies each lv MOS instance by four independent normal draws.

- The threshold shift delvto has sigma A_vt over the root of w l, with A_vt 2.2 mV um for the pmos and 3.9 mV um for the nmos.
- The mobility factor factuo has sigma A_fu over the root of w l, with A_fu 0.0033 um for the pmos and 0.005 um for the nmos.
- The width w moves by 4 nm and the length l by 2 nm, both absolute and the same for any size.

Here w is the instance's own width. On the schematic that is the total width of all ng fingers, and on the extracted netlist it is one finger's width. All draws also scale with m. The threshold and mobility sigmas are the same either way, because n fingers of area w l / n in parallel average back to the whole device's sigma. The width and length draws are not. On the schematic one 4 nm draw acts on the whole width W, which is 4 nm / W. Split into n fingers, each finger's 4 nm acts on W / n, and n of them average to 4 nm times the root of n over W, so the width term grows by the root of n. One 2 nm draw on L moves every finger of the schematic device together, while n independent fingers average it down by the root of n. The length term is the larger of the two here, so splitting lowers the sigma slightly.

The kit's lv MOS parameters use pre_layout only in dlq and lov, the charge model's length offset and the overlap length, which is why run D matches run C. When as is not given, the subcircuit computes as, ad, ps and pd from w / ng with the shared-diffusion spacings z1 = 0.34 um and z2 = 0.38 um, and when as is given it takes all four as written with no change for ng. Both reach only the junctions, which do not enter the offset at DC. The two pair dummies of the extracted netlist have as=0 and so get computed areas, and with their gates on the tail they contribute nothing.

## Formula

For each of M1 to M4, take W as the total drawn width, L the length, n the number of fingers, and ID the drain current of one pair device, which the mirror devices share.

```
sigma_vt(i) = A_vt / sqrt(W L)
sigma_fu(i) = A_fu / sqrt(W L)
sigma_w(i)  = kW * 4 nm * sqrt(n) / W        (extracted, one instance per finger)
sigma_l(i)  = kL * 2 nm / (L * sqrt(n))      (extracted, one instance per finger)

sigma_vos^2 = sigma_vt(M1)^2 + sigma_vt(M2)^2
            + (gm3/gm1)^2 * (sigma_vt(M3)^2 + sigma_vt(M4)^2)
            + (ID/gm1)^2 * sum over M1 to M4 of (sigma_fu^2 + sigma_w^2 + sigma_l^2)
            + (0.026 mV)^2
```

For the schematic netlist, the width term is 4 nm / W and the length term 2 nm / L, without the root of n. The same sum written finger by finger gives each finger its own sigmas at the finger width and a weight of 1/n of its device's, and the fingers add in quadrature to the lines above. kW and kL are the slopes of ln ID against ln W and ln L at the device's bias. The sensitivity runs give kW of 0.96 for the pair and 1.19 for the mirror, and kL of 0.80 for the pair and 0.69 for the mirror at 27 degC. Taking both as 1 changes the result by less than 1 percent. The last term holds M5, M6, M7 and the bias cell, from the sensitivity run at 27 degC.

An operating point of the schematic netlist at tt (scratch run, `ngspice -b op.sp` in `runs/op_sch`) gives these values.

| temperature | ID (uA) | gm1 (uS) | gm3 (uS) | gm3/gm1 | ID/gm1 (mV) |
|---|---|---|---|---|---|
| -40 degC | 10.24 | 213.0 | 161.0 | 0.756 | 48.1 |
| 27 degC | 14.12 | 222.1 | 159.2 | 0.717 | 63.6 |
| 125 degC | 21.14 | 237.2 | 152.4 | 0.643 | 89.1 |

At 27 degC the terms per device in mV come out as follows, from `python3 tools/predict.py` with kW and kL at 1, against the sensitivity run.

| device | threshold | mobility | width | length |
|---|---|---|---|---|
| M1 or M2, schematic | 0.372 (0.373) | 0.035 (0.035) | 0.007 (0.007) | 0.127 (0.102) |
| M1 or M2, extracted | 0.372 (0.373) | 0.035 (0.035) | 0.015 (0.014) | 0.064 (0.051) |
| M3 or M4, schematic | 0.747 (0.730 and 0.762) | 0.085 (0.083 and 0.087) | 0.036 (0.042 and 0.044) | 0.064 (0.043 and 0.045) |

The formula gives 1.240, 1.195 and 1.115 mV on the extracted netlist at -40, 27 and 125 degC, against 1.240, 1.194 and 1.112 mV from the sensitivities. On the schematic it gives 1.246, 1.206 and 1.137 mV.

This is the expectation. A 40-sample figure scatters about it by 11 percent in standard deviation, and with fixed seeds its deviation is frozen for as long as the extracted device list keeps its instances in the same order. The present list reads 1.17 times the expectation. Replaying the stored draws of seeds 1 to 40 with the formula's weights in place of the sensitivities gives 1.470, 1.413 and 1.308 mV, within 1.4 percent of the CI figures (`python3 tools/replay.py ext 40 TEMP`). Any change in finger counts, or in the order in which the extraction numbers the devices, draws a new factor. With the expectation at the 1.8 mV that DR3 asks for, the present factor gives about 2.1 mV.

## Not tried

- We ran no Monte Carlo of our own at -40 or 125 degC. The figures there come from the sensitivity runs and the replay of the draws.
- The sensitivity runs leave out the mismatch of RB and Rz. The Monte Carlo runs include it, and the per-sample residuals of a few uV bound it together with the linearisation error.
- We checked the formula at the present sizes only, with one resized netlist used just to show that the draws stay put.
- We did not take kW and kL from the gm/ID tables.
- We did not look at the other process corners with mismatch.
